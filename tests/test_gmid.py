import numpy as np
import pytest

from rolvo import gmid

# PARSE_WRDATA


def test_parse_wrdata_keeps_sweep_once(tmp_path):
    sweep = np.linspace(0, 1.6, 9)
    first = 1e-6 * sweep**2
    second = 3 * sweep + 0.5
    path = tmp_path / "sweep0.txt"
    np.savetxt(path, np.column_stack([sweep, first, sweep, second]))
    data = gmid.parse_wrdata(path, 2)
    assert data.shape == (9, 3)
    np.testing.assert_allclose(data[:, 0], sweep)
    np.testing.assert_allclose(data[:, 1], first)
    np.testing.assert_allclose(data[:, 2], second)


def test_parse_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "sweep0.txt"
    np.savetxt(path, np.ones((4, 6)))
    with pytest.raises(ValueError, match="expected 10 columns"):
        gmid.parse_wrdata(path, 5)


def test_parse_wrdata_garbled_value(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("0.0 1e-9 0.0 2.0\n0.1 1e-8 0.1 nonsense\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(path, 2)


def test_parse_wrdata_truncated_row(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("0.0 1e-9 0.0 2.0\n0.1 1e-8 0.1\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(path, 2)


# AT_GM_ID


def synthetic_table():
    # gm/ID rises to 28 /V at 0.2 V, then falls by 15 /V per volt
    vgs = np.linspace(0, 1.6, 17)
    gm_id = np.where(vgs < 0.2, 10 + 90 * vgs, 28 - 15 * (vgs - 0.2))
    return np.column_stack(
        [vgs, 1e-6 * vgs, gm_id, 100 - 50 * vgs, 1e-15 * (1 + vgs), np.full_like(vgs, 0.7)]
    )


def test_at_gm_id_on_falling_side():
    row = gmid.at_gm_id(synthetic_table(), 12.0)
    vgs = 0.2 + 16 / 15
    assert row["vgs"] == pytest.approx(vgs)
    assert row["id_per_um"] == pytest.approx(1e-6 * vgs)
    assert row["gm_id"] == pytest.approx(12.0)
    assert row["gm_gds"] == pytest.approx(100 - 50 * vgs)
    assert row["cgg_per_um"] == pytest.approx(1e-15 * (1 + vgs))
    assert row["vth"] == pytest.approx(0.7)


def test_at_gm_id_at_peak():
    assert gmid.at_gm_id(synthetic_table(), 28.0)["vgs"] == pytest.approx(0.2)


@pytest.mark.parametrize("gm_id", [30.0, 5.0])
def test_at_gm_id_outside_range(gm_id):
    with pytest.raises(ValueError, match="outside"):
        gmid.at_gm_id(synthetic_table(), gm_id)

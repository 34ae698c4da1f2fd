from pathlib import Path

import pytest

from rolvo import kit
from rolvo.kit import Corner, CornerError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def models(tmp_path: Path, monkeypatch) -> Path:
    folder = tmp_path / kit.MODEL_DIR
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


@pytest.mark.parametrize(
    "corner, mos, passives, temp, vdd",
    [
        ("tt", "mos_tt", "typ", "27", "1.8"),
        ("slow_cold", "mos_ss", "wcs", "-40", "1.6"),
        ("fast_hot", "mos_ff", "bcs", "105", "3.3"),
    ],
)
def test_header_sections(models, corner, mos, passives, temp, vdd):
    lines = kit.header(kit.CORNERS[corner]).splitlines()
    assert lines == [
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def test_header_explicit_temp(models):
    lines = kit.header(kit.CORNERS["slow_cold"], temp=105).splitlines()
    assert ".temp 105" in lines and ".temp -40" not in lines
    assert f".lib {models}/cornerMOShv.lib mos_ss" in lines
    assert ".param vdd=1.6" in lines


def test_header_wrong_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit/libs.tech/ngspice/models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no ihp-sg13g2 models"):
        kit.header(kit.CORNERS["tt"])


def test_header_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no ihp-sg13g2 models"):
        kit.header(kit.CORNERS["tt"])


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit.header(kit.CORNERS["tt"])


# CORNERS FROM THE LIMITS FILE

EXPECTED = {
    "tt": Corner("tt", "tt", 1.8, 27, "typ"),
    "slow_cold": Corner("slow_cold", "ss", 1.6, -40, "wcs"),
    "fast_hot": Corner("fast_hot", "ff", 3.3, 105, "bcs"),
}

SLOW = """kind = "models"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def write_limits(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_from_project_limits():
    corners = kit.load_corners(ROOT / "signoff" / "rolvo.limits.toml")
    assert corners == EXPECTED
    assert list(corners) == ["tt", "slow_cold", "fast_hot"]
    assert kit.CORNERS == EXPECTED


def test_corner_without_passives_is_typical(tmp_path):
    text = SLOW.replace('res = "wcs"\ncap = "wcs"\nhbt = "wcs"\n', "")
    corners = kit.load_corners(write_limits(tmp_path, text))
    assert corners == {"slow_cold": Corner("slow_cold", "ss", 1.6, -40, "typ")}


def test_corners_missing_file(tmp_path):
    with pytest.raises(CornerError, match="limits.toml: cannot read"):
        kit.load_corners(tmp_path / "limits.toml")


def test_corners_garbled_file(tmp_path):
    path = write_limits(tmp_path, SLOW.replace("[[corner]]", "[[corner]"))
    with pytest.raises(CornerError, match="not valid TOML"):
        kit.load_corners(path)


def test_corner_not_a_table(tmp_path):
    with pytest.raises(CornerError, match="corner 1 is not a table"):
        kit.load_corners(write_limits(tmp_path, "corner = [1.8]\n"))


def test_corners_none_given(tmp_path):
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\]"):
        kit.load_corners(write_limits(tmp_path, 'kind = "models"\n'))


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_lacking_key(tmp_path, key):
    text = "\n".join(line for line in SLOW.splitlines() if not line.startswith(f"{key} ="))
    with pytest.raises(CornerError, match=f"corner 1 has no {key}"):
        kit.load_corners(write_limits(tmp_path, text))


@pytest.mark.parametrize(
    "old, new",
    [('cap = "wcs"', 'cap = "bcs"'), ('res = "wcs"', 'res = "bcs"'), ('cap = "wcs"\n', "")],
)
def test_corner_res_and_cap_differ(tmp_path, old, new):
    path = write_limits(tmp_path, SLOW.replace(old, new))
    with pytest.raises(CornerError, match="slow_cold.*differ"):
        kit.load_corners(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("vdd = 1.6", 'vdd = "1.6"', "vdd '1.6' is not a number"),
        ("temp = -40", "temp = true", "temp True is not a number"),
        ('process = "ss"', 'process = "slow"', "process 'slow'"),
        ('res = "wcs"\ncap = "wcs"', 'res = "high"\ncap = "high"', "res 'high'"),
    ],
)
def test_corner_garbled_value(tmp_path, old, new, message):
    path = write_limits(tmp_path, SLOW.replace(old, new))
    with pytest.raises(CornerError, match=message):
        kit.load_corners(path)


def test_corner_given_twice(tmp_path):
    path = write_limits(tmp_path, SLOW + SLOW.replace('kind = "models"\n', ""))
    with pytest.raises(CornerError, match="slow_cold is given twice"):
        kit.load_corners(path)


# COMMAND BENCH ENVIRONMENT


def test_signoff_paths_in_order(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert kit.signoff_paths() == (tmp_path, Path("/run/header.spice"), Path("/run/cells.spice"))


def test_signoff_paths_refuse_a_missing_or_empty_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        kit.signoff_paths()


def test_print_figures(capsys):
    kit.print_figures({"vout_min": 1.1955123, "vt_code": 7})
    assert capsys.readouterr().out == "vout_min = 1.19551\nvt_code = 7\n"

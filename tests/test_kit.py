from pathlib import Path

import pytest

from rolvo import kit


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

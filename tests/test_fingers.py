"""Merging the parallel fingers of an extracted netlist (rolvo/fingers.py)."""

from pathlib import Path

import pytest

from rolvo import fingers

CASE = Path(__file__).parent / "cases" / "fingers_in.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(token.split("=", 1) for token in line.split()[6:])


def test_numbers_with_suffixes():
    assert fingers.number("3.4p") == pytest.approx(3.4e-12)
    assert fingers.number("10u") == pytest.approx(1e-5)
    assert fingers.number("1.2meg") == pytest.approx(1.2e6)
    assert fingers.number("7m") == pytest.approx(7e-3)
    with pytest.raises(fingers.NetlistError):
        fingers.number("ten")


def test_fingers_merge_with_summed_junctions():
    text, counts = fingers.merge(CASE.read_text())
    found = devices(text)
    assert counts == {"devices": 6, "dropped": 1, "merged": 2}
    merged = params(found["X0"])
    # five fingers in all (X3 counts twice); X1 is drain-source swapped,
    # so its ad of 2p is a source area on X0's side
    assert float(merged["m"]) == 5
    assert float(merged["as"]) * 5 == pytest.approx((2 + 2 + 3 + 2 * 2) * 1e-12)
    assert float(merged["ad"]) * 5 == pytest.approx((1 + 1 + 1 + 2 * 1) * 1e-12)
    assert float(merged["ps"]) * 5 == pytest.approx((8 + 8 + 12 + 2 * 8) * 1e-6)
    assert merged["w"] == "10u" and merged["l"] == "1u"
    assert found["X0"].split()[1:5] == ["a", "b", "c", "vss"]


def test_other_nets_stay_apart_and_wiring_stays():
    text, _ = fingers.merge(CASE.read_text())
    found = devices(text)
    assert set(found) == {"X0", "X4"}      # X5, all on vss, is left out
    assert float(params(found["X4"])["m"]) == 1
    assert "C0 a vss 1.5f" in text and "C1 a b 0.2f" in text
    assert ".subckt cell a b c vss" in text and ".ends cell" in text


def test_unequal_widths_do_not_merge():
    text = CASE.read_text().replace("X2 a b c vss sg13_hv_nmos ad=1p pd=4u as=3p ps=12u w=10u",
                                    "X2 a b c vss sg13_hv_nmos ad=1p pd=4u as=3p ps=12u w=5u")
    _, counts = fingers.merge(text)
    assert counts["merged"] == 3


def test_garbled_lines_fail():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(CASE.read_text().replace("l=1u pre_layout=0\nX1", "l=1u pre_layout\nX1", 1))
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 a b c vss sg13_hv_nmos l=1u\n")
    with pytest.raises(fingers.NetlistError):  # a finger that leaves its junctions to the kit
        fingers.merge(CASE.read_text().replace("ad=2p pd=8u as=1p", "ad=0 pd=8u as=0"))


def test_command_fails_on_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(fingers.NetlistError):
        fingers.main([str(source), str(tmp_path / "out.spice")])
    with pytest.raises(FileNotFoundError):
        fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
    out = tmp_path / "merged.spice"
    assert fingers.main([str(CASE), str(out)]) == 0
    assert out.read_text().startswith("* merged.spice: written by rolvo/fingers.py")

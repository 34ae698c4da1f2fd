"""rolvo.rules on small layouts described in tests/cases/rules/*.txt."""

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from rolvo import rules

CASES = Path(__file__).parent / "cases" / "rules"
ROOT = Path(__file__).parent.parent
FIGURE = re.compile(r"^(\S+) (?:worst_um|min_space_um) = (\S+) \(limit ([0-9.]+)", re.M)


def write_case(name: str, folder: Path) -> Path:
    """Write the layout of cases/rules/NAME.txt to folder/NAME.gds."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}

    def cell(cell_name):
        if cell_name not in cells:
            cells[cell_name] = library.new_cell(cell_name)
        return cells[cell_name]

    current = None
    refs = []
    for number, raw in enumerate((CASES / f"{name}.txt").read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        word, args = line[0], line[1:]
        if word == "cell":
            current = cell(args[0])
            continue
        if current is None:
            current = cell("TOP")
        if word == "ref":
            refs.append((current, args[0], (float(args[1]), float(args[2]))))
            continue
        layer, datatype = (int(v) for v in args[0].split("/"))
        values = [float(v) for v in args[1:]]
        if word == "rect" and len(values) == 4:
            shape = gdstk.rectangle(values[:2], values[2:], layer=layer, datatype=datatype)
        elif word == "poly" and len(values) >= 6 and len(values) % 2 == 0:
            shape = gdstk.Polygon(list(zip(values[::2], values[1::2])), layer=layer, datatype=datatype)
        else:
            raise ValueError(f"{name}.txt:{number}: cannot read {raw!r}")
        current.add(shape)
    for parent, child, origin in refs:
        parent.add(gdstk.Reference(cell(child), origin))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def check(path: Path, capsys, *args: str) -> tuple:
    code = rules.main([str(path), *args])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def figures(out: str) -> dict:
    found = {}
    for rule, value, _limit in FIGURE.findall(out):
        found[rule] = None if value in ("none", "undecidable") else float(value)
    return found


def violations(out: str, rule: str) -> list:
    return [line for line in out.splitlines() if line.startswith(f"{rule}: ")]


# case, exit code, {rule: figure (None: no wide line or no figure)}, [(rule, text in a violation)]
CASE_TABLE = [
    ("lu_clean_a", 0, {"LU.b": 18.0}, []),
    ("lu_clean_b", 0, {"LU.b": 18.0}, []),
    ("lu_fail_a", 1, {"LU.b": 25.0}, [("LU.b", "(-26.000, 0.000)-(-22.000, 1.000)")]),
    ("lu_fail_b", 1, {"LU.b": 25.0}, [("LU.b", "(20.000, 0.000)-(25.000, 1.000)")]),
    ("lu_partial", 1, {"LU.b": 30.0}, [("LU.b", "(20.000, 0.000)-(30.000, 1.000)")]),
    ("lu_diagonal", 0, {"LU.b": math.hypot(15, 12)}, []),
    ("lu_no_tie", 1, {"LU.b": math.inf}, [("LU.b", "(5.000, 0.000)-(6.000, 1.000)")]),
    ("lu_wells", 0, {"LU.b": 8.0}, []),
    ("m1_clean_a", 0, {"LU.b": 3.0, "M1.e": 0.25, "M1.f": None, "M2.e": None}, []),
    ("m1_clean_b", 0, {"M1.e": 0.25, "M1.f": None}, []),
    ("m1_fail_a", 1, {"M1.e": 0.20}, [("M1.e", "(-0.200, 0.000)-(0.000, 5.000)")]),
    ("m1_fail_b", 1, {"M1.e": 0.20}, [("M1.e", "(1.000, 0.000)-(1.200, 5.000)")]),
    ("m1_narrow", 0, {"M1.e": None, "M2.e": None}, []),
    ("m1_just_wide", 1, {"M1.e": 0.20}, [("M1.e", "(0.320, 0.000)-(0.520, 5.000)")]),
    ("m1_run_short", 0, {"M1.e": 0.50}, []),
    ("m1_run_long", 1, {"M1.e": 0.20}, [("M1.e", "run 1.100 um")]),
    (
        "m1_abut",
        1,
        {"M1.e": 0.20},
        [("M1.e", "(0.400, 0.000)-(0.600, 5.000)"), ("M1.e", "(10.400, 0.000)-(10.600, 5.000)")],
    ),
    ("m1_ring", 0, {"M1.e": 0.30, "M1.f": None}, []),
    ("m1_poly", 1, {"M1.e": 0.20}, [("M1.e", "(1.000, 1.500)-(1.200, 5.000)")]),
    ("m2_fail", 1, {"M1.e": None, "M2.e": 0.23}, [("M2.e", "(-0.230, 0.000)-(0.000, 5.000)")]),
    ("m2_f_below_width", 0, {"M2.e": 0.50, "M2.f": None}, []),
    ("m2_f_below_run", 0, {"M2.e": 0.50, "M2.f": None}, []),
    ("m2_f_above", 1, {"M2.e": 0.50, "M2.f": 0.50}, [("M2.f", "(10.100, 0.000)-(10.600, 10.100)")]),
    ("m35_layers", 1, {"M3.e": 0.25, "M4.e": None, "M5.e": 0.22}, [("M5.e", "(0.500, 0.000)-(0.720, 5.000)")]),
    ("tm2_fail", 1, {"TM2.bR": 4.0}, [("TM2.bR", "(6.000, 0.000)-(10.000, 60.000)")]),
    ("tm2_clean", 0, {"TM2.bR": 5.5}, []),
    ("tm2_narrow", 0, {"TM2.bR": None}, []),
    ("tm2_ind", 0, {"TM2.bR": None}, []),
    ("hier", 1, {"M1.e": 0.20}, [("M1.e", "(1.000, 0.000)-(1.200, 5.000)")]),
]


def test_every_case_file_is_used():
    used = {row[0] for row in CASE_TABLE} | {"lu_none", "metal_none", "two_tops"}
    assert used == {path.stem for path in CASES.glob("*.txt")}


def check_case(path, capsys, code, expected, texts):
    got_code, out = check(path, capsys)
    assert got_code == code, out
    verdict = {0: "rules: PASS", 1: "rules: FAIL"}[code]
    assert out.rstrip().splitlines()[-1] == verdict, out
    if code:
        assert "rules: PASS" not in out
    found = figures(out)
    names = {"LU.b"} | {rule.name for rule in rules.wide_rules()}
    assert set(found) == names, out  # one figure line per rule
    for rule, value in expected.items():
        if value is None:
            assert found[rule] is None, out
        elif math.isinf(value):
            assert found[rule] is not None and math.isinf(found[rule]), out
        else:
            tolerance = 0.02 if rule == "LU.b" else 0.002
            assert found[rule] == pytest.approx(value, abs=tolerance), out
    for rule, text in texts:
        assert any(text in line for line in violations(out, rule)), out
    flagged = {line.split(":", 1)[0] for line in out.splitlines() if line.split(":", 1)[0] in names}
    assert flagged == {rule for rule, _ in texts}, out


@pytest.mark.parametrize("name, code, expected, texts", CASE_TABLE, ids=[row[0] for row in CASE_TABLE])
def test_case(tmp_path, capsys, name, code, expected, texts):
    check_case(write_case(name, tmp_path), capsys, code, expected, texts)


@pytest.mark.parametrize("name, code, expected, texts", CASE_TABLE, ids=[row[0] for row in CASE_TABLE])
def test_case_small_tiles(tmp_path, capsys, monkeypatch, name, code, expected, texts):
    """The same answers when shapes, spaces and N+ areas straddle many tile
    borders (tiles of 3 um instead of 40 um)."""
    monkeypatch.setattr(rules, "TILE_UM", 3)
    check_case(write_case(name, tmp_path), capsys, code, expected, texts)


def test_abutting_shapes_give_two_violations_and_no_inner_space(tmp_path, capsys):
    code, out = check(write_case("m1_abut", tmp_path), capsys)
    assert code == 1
    lines = violations(out, "M1.e")
    assert len(lines) == 2, out
    assert all("space 0.200 um" in line for line in lines), out


def test_lu_violation_lists_only_the_far_area(tmp_path, capsys):
    for name in ("lu_fail_a", "lu_fail_b"):
        _, out = check(write_case(name, tmp_path), capsys)
        lines = violations(out, "LU.b")
        assert len(lines) == 1, out
        assert "up to 25.00 um" in lines[0], out


def test_no_n_plus_is_undecidable(tmp_path, capsys):
    code, out = check(write_case("lu_none", tmp_path), capsys)
    assert code == 2, out
    assert "undecidable" in out and "no N+" in out
    assert "rules: PASS" not in out


def test_no_metal_is_undecidable(tmp_path, capsys):
    code, out = check(write_case("metal_none", tmp_path), capsys)
    assert code == 2, out
    assert "no metal" in out
    assert figures(out)["LU.b"] == pytest.approx(3.0, abs=0.02)
    assert "rules: PASS" not in out


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = write_case("two_tops", tmp_path)
    code, out = check(path, capsys)
    assert code == 2 and "top cells" in out and "rules: PASS" not in out
    code, out = check(path, capsys, "--cell", "A")
    assert code == 0, out
    assert figures(out)["M1.e"] == pytest.approx(0.30, abs=0.002)
    code, out = check(path, capsys, "--cell", "B")
    assert code == 1, out
    assert figures(out)["M1.e"] == pytest.approx(0.20, abs=0.002)


def test_unknown_cell(tmp_path, capsys):
    code, out = check(write_case("m1_clean_a", tmp_path), capsys, "--cell", "rolvo_core")
    assert code == 2 and "no cell 'rolvo_core'" in out and "rules: PASS" not in out


def bad_inputs(folder: Path) -> dict:
    good = write_case("m1_clean_a", folder).read_bytes()
    files = {
        "random": random.Random(7).randbytes(4096),
        "text": b"This is not a GDS file.\nrect 8/0 0 0 1 5\n" * 20,
        "truncated": good[: len(good) // 2],
        "empty": b"",
        "header_only": good[:6],
    }
    paths = {}
    for key, data in files.items():
        paths[key] = folder / f"{key}.gds"
        paths[key].write_bytes(data)
    paths["missing"] = folder / "missing.gds"
    return paths


@pytest.mark.parametrize("kind", ["random", "text", "truncated", "empty", "header_only", "missing"])
def test_bad_gds(tmp_path, capsys, kind):
    path = bad_inputs(tmp_path)[kind]
    code, out = check(path, capsys)
    assert code == 2, out
    assert "rules: PASS" not in out and "rules: ERROR" in out


@pytest.mark.parametrize("kind, code", [("missing", 2), ("random", 2), ("text", 2), ("good", 0)])
def test_command_line(tmp_path, kind, code):
    paths = bad_inputs(tmp_path)
    paths["good"] = tmp_path / "m1_clean_a.gds"
    run = subprocess.run(
        [sys.executable, "-m", "rolvo.rules", str(paths[kind])],
        capture_output=True,
        text=True,
        cwd=ROOT,
        timeout=60,
    )
    assert run.returncode == code, run.stdout + run.stderr
    assert ("rules: PASS" in run.stdout) == (code == 0)

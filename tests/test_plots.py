import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datfiles import write_dat
from rolvo import plots

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
NAMES = ("load_step.png", "loop_gain.png", "startup.png")


# SYNTHETIC RUNS


def load_step_run(spec: Path, run: str) -> Path:
    time = np.linspace(99 * US, 264 * US, 1651)
    iload = np.interp(time, [99e-6, 141e-6, 142e-6, 182e-6, 183e-6], [1e-3, 1e-3, 10e-3, 10e-3, 1e-3])
    vout = 1.2 - 0.2 * (iload - 1e-3)
    return write_dat(spec / "load_step" / run, "load_step", ["time", "vout", "iload"], time, vout, iload)


def loop_run(spec: Path, run: str) -> Path:
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    gain = 2000 / ((1 + s / (2 * np.pi * 500)) * (1 + s / (2 * np.pi * 3e6)))
    return write_dat(
        spec / "loop" / run, "loop", ["frequency", "t_re", "t_im"], frequency, gain.real, gain.imag
    )


def startup_run(spec: Path, run: str) -> Path:
    time = np.linspace(0, 201 * US, 2011)
    vin = np.clip(time / US, 0, 1) * 1.8
    vout = 1.2 * np.clip((time - 20 * US) / (2 * US), 0, 1)
    return write_dat(spec / "startup" / run, "startup", ["time", "vin", "vout"], time, vin, vout)


@pytest.fixture
def spec(tmp_path: Path) -> Path:
    folder = tmp_path / "spec"
    for run in plots.LOAD_STEP_RUNS:
        load_step_run(folder, run)
    for run in plots.LOOP_RUNS:
        loop_run(folder, run)
    for run in plots.STARTUP_RUNS:
        startup_run(folder, run)
    return folder


def png_size(data: bytes) -> tuple[int, int]:
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# OUTPUT


def test_writes_three_pngs(spec, tmp_path):
    out = tmp_path / "plots"
    assert plots.main([str(spec), str(out)]) == 0
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data.startswith(PNG_MAGIC)
        assert png_size(data) == (700, 450)
        assert len(data) < 80_000


def test_titles_name_runs_and_schematic(spec, tmp_path):
    out = tmp_path / "plots"
    assert plots.main([str(spec), str(out)]) == 0
    assert b"schematic (load_step/tt, load_step/slow_cold, load_step/fast_hot)" in (
        out / "load_step.png"
    ).read_bytes()
    assert b"loop/tt_iload_0.2m, loop/tt_iload_1m, loop/tt_iload_10m" in (
        out / "loop_gain.png"
    ).read_bytes()
    assert b"startup/tt_ramp_1u, startup/fast_hot_ramp_1u" in (out / "startup.png").read_bytes()


def test_load_step_takes_the_runs_that_exist(tmp_path):
    spec = tmp_path / "spec"
    load_step_run(spec, "slow_cold")
    path = plots.plot_load_step(spec, tmp_path)
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert b"schematic (load_step/slow_cold)" in data


# FAILURES


def test_no_load_step_run_fails(spec, tmp_path, capsys):
    for run in plots.LOAD_STEP_RUNS:
        (spec / "load_step" / run / "load_step.dat").unlink()
        (spec / "load_step" / run).rmdir()
    assert plots.main([str(spec), str(tmp_path / "plots")]) != 0
    error = capsys.readouterr().err
    assert "no run folder" in error and error.count("\n") == 1


@pytest.mark.parametrize("bench, run", [("loop", "tt_iload_1m"), ("startup", "fast_hot_ramp_1u")])
def test_missing_run_folder_fails(spec, tmp_path, capsys, bench, run):
    (spec / bench / run / f"{bench}.dat").unlink()
    (spec / bench / run).rmdir()
    assert plots.main([str(spec), str(tmp_path / "plots")]) != 0
    error = capsys.readouterr().err
    assert f"{run}/{bench}.dat: no such file" in error and error.count("\n") == 1


@pytest.mark.parametrize(
    "bench, run", [("load_step", "tt"), ("loop", "tt_iload_10m"), ("startup", "tt_ramp_1u")]
)
def test_garbled_file_fails(spec, tmp_path, capsys, bench, run):
    path = spec / bench / run / f"{bench}.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main([str(spec), str(tmp_path / "plots")]) != 0
    error = capsys.readouterr().err
    assert f"{bench}.dat:51: not a number" in error and error.count("\n") == 1


def test_missing_column_fails(spec, tmp_path, capsys):
    path = spec / "loop" / "tt_iload_0.2m" / "loop.dat"
    path.write_text(path.read_text().replace("t_im", "t_ii", 1))
    assert plots.main([str(spec), str(tmp_path / "plots")]) != 0
    assert "missing column t_im" in capsys.readouterr().err


def test_command_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "rolvo.plots", str(tmp_path / "none"), str(tmp_path / "plots")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ") and result.stderr.count("\n") == 1

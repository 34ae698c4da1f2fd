import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datfiles import write_dat
from rolvo import datasheet, plots

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "case.toml"
US = 1e-6
MS = 1e-3
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
NAMES = (
    "load_step.png",
    "loop_gain.png",
    "startup.png",
    "startup_ramps.png",
    "line_step.png",
    "psrr.png",
    "dropout_temperature.png",
    "trimmed_output.png",
)
SOURCE = "extracted layout (rolvo_core), schematic (rolvo_pass, rolvo_divider), run case"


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
    ramp = MS if run.endswith("_1m") else US
    time = np.linspace(0, ramp + 200 * US, 2011)
    vin = np.clip(time / ramp, 0, 1) * 1.8
    vout = 1.2 * np.clip((time - 0.8 * ramp - 20 * US) / (2 * US), 0, 1)
    return write_dat(spec / "startup" / run, "startup", ["time", "vin", "vout"], time, vin, vout)


def line_step_run(spec: Path, run: str) -> Path:
    time = np.linspace(80 * US, 230 * US, 1501)
    vin = np.interp(time, [0, 100e-6, 101e-6, 150e-6, 151e-6, 200e-6, 201e-6], [1.6, 1.6, 3.3, 3.3, 1.6, 1.6, 3.3])
    vout = 1.2 + 0.02 * np.gradient(vin, time) * US
    return write_dat(spec / "line_step" / run, "line_step", ["time", "vin", "vout"], time, vin, vout)


def psrr_run(spec: Path, run: str) -> Path:
    frequency = np.logspace(0, 8, 161)
    gain = 1e-3 / (1 + 1j * frequency / 1e3)
    return write_dat(spec / "psrr" / run, "psrr", ["frequency", "a_re", "a_im"], frequency, gain.real, gain.imag)


def trimmed_values(spec: Path) -> None:
    lines = []
    for corner, shift in (("tt", 0.0), ("slow_cold", -0.002), ("fast_hot", 0.002)):
        for sample in range(1, 4):
            low = 1.195 + shift + 0.001 * sample
            lines.append(f"vout_trimmed_low,{corner} sample {sample},{low:.4f},V,schematic")
            lines.append(f"vout_trimmed_high,{corner} sample {sample},{low + 0.008:.4f},V,schematic")
    with (spec / "values.csv").open("a") as stream:
        stream.write("\n".join(lines) + "\n")


@pytest.fixture
def spec(tmp_path: Path) -> Path:
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    folder = run / "spec"
    trimmed_values(folder)
    for name in plots.LOAD_STEP_RUNS:
        load_step_run(folder, name)
    for name in plots.LOOP_RUNS:
        loop_run(folder, name)
    for name in {*plots.STARTUP_RUNS, *(f"{corner}_ramp_{ramp}" for corner in plots.CORNERS for ramp in ("1u", "1m"))}:
        startup_run(folder, name)
    for name in plots.LINE_STEP_RUNS:
        line_step_run(folder, name)
    for name in plots.PSRR_RUNS:
        psrr_run(folder, name)
    return folder


def draw(spec: Path, out: Path) -> int:
    return plots.main([str(spec), str(out), "--config", str(CONFIG)])


def png_size(data: bytes) -> tuple[int, int]:
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# OUTPUT


def test_writes_every_png(spec, tmp_path):
    out = tmp_path / "plots"
    assert draw(spec, out) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(NAMES)
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data.startswith(PNG_MAGIC)
        assert png_size(data) == (700, 450)
        assert len(data) < 80_000


def test_titles_name_source_run_and_folders(spec, tmp_path):
    out = tmp_path / "plots"
    assert draw(spec, out) == 0
    assert f"Load step, {SOURCE} (load_step/tt, load_step/slow_cold, load_step/fast_hot)".encode() in (
        out / "load_step.png"
    ).read_bytes()
    assert b"loop/tt_iload_0.2m, loop/tt_iload_1m, loop/tt_iload_10m" in (
        out / "loop_gain.png"
    ).read_bytes()
    assert b"startup/tt_ramp_1u, startup/fast_hot_ramp_1u" in (out / "startup.png").read_bytes()
    assert b"startup/fast_hot_ramp_1u, startup/tt_ramp_1m" in (out / "startup_ramps.png").read_bytes()
    assert f"Dropout against temperature, {SOURCE} (values.csv dropout, values.csv dropout_mismatch)".encode() in (
        out / "dropout_temperature.png"
    ).read_bytes()


def test_curves_match_the_datasheet():
    assert sorted(name for name, _, _ in datasheet.CURVES) == sorted(NAMES)


def test_load_step_takes_the_runs_that_exist(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    load_step_run(run / "spec", "slow_cold")
    path = plots.plot_load_step(datasheet.open_run(run, CONFIG), tmp_path)
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert f"{SOURCE} (load_step/slow_cold)".encode() in data


# FAILURES


def test_no_load_step_run_fails(spec, tmp_path, capsys):
    for run in plots.LOAD_STEP_RUNS:
        (spec / "load_step" / run / "load_step.dat").unlink()
        (spec / "load_step" / run).rmdir()
    assert draw(spec, tmp_path / "plots") != 0
    error = capsys.readouterr().err
    assert "no run folder" in error and error.count("\n") == 1


@pytest.mark.parametrize(
    "bench, run, plotted",
    [
        ("loop", "tt_iload_1m", 1),
        ("startup", "fast_hot_ramp_1u", 2),
        ("startup", "slow_cold_ramp_1m", 1),
        ("line_step", "fast_hot_iload_10m", 1),
        ("psrr", "slow_cold", 1),
    ],
)
def test_missing_run_folder_fails(spec, tmp_path, capsys, bench, run, plotted):
    (spec / bench / run / f"{bench}.dat").unlink()
    (spec / bench / run).rmdir()
    out = tmp_path / "plots"
    assert draw(spec, out) != 0
    error = capsys.readouterr().err
    assert error.count(f"{run}/{bench}.dat: no such file") == plotted and error.count("\n") == plotted
    assert (out / "load_step.png").is_file() and (out / "trimmed_output.png").is_file()


@pytest.mark.parametrize(
    "bench, run",
    [("load_step", "tt"), ("loop", "tt_iload_10m"), ("startup", "slow_cold_ramp_1u"), ("line_step", "tt_iload_0.2m"),
     ("psrr", "fast_hot")],
)
def test_garbled_file_fails(spec, tmp_path, capsys, bench, run):
    path = spec / bench / run / f"{bench}.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert draw(spec, tmp_path / "plots") != 0
    error = capsys.readouterr().err
    assert f"{bench}.dat:51: not a number" in error and error.count("\n") == 1


def test_missing_column_fails(spec, tmp_path, capsys):
    path = spec / "loop" / "tt_iload_0.2m" / "loop.dat"
    path.write_text(path.read_text().replace("t_im", "t_ii", 1))
    assert draw(spec, tmp_path / "plots") != 0
    assert "missing column t_im" in capsys.readouterr().err


def test_trimmed_output_without_values_fails(spec, tmp_path, capsys):
    path = spec / "values.csv"
    path.write_text("".join(line for line in path.open() if not line.startswith("vout_trimmed")))
    out = tmp_path / "plots"
    assert draw(spec, out) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "values.csv: no value for vout_trimmed_low and vout_trimmed_high, which the plot needs" in error
    assert not (out / "trimmed_output.png").exists()
    assert (out / "dropout_temperature.png").is_file()


def test_dropout_without_values_fails(spec, tmp_path, capsys):
    path = spec / "values.csv"
    path.write_text("".join(line for line in path.open() if not line.startswith("dropout_mismatch,")))
    assert draw(spec, tmp_path / "plots") == 1
    assert "no value for dropout_mismatch, which the plot needs" in capsys.readouterr().err


def test_missing_trimmed_sample_fails(spec, tmp_path, capsys):
    path = spec / "values.csv"
    dropped = "vout_trimmed_high,fast_hot sample 2,"
    path.write_text("".join(line for line in path.open() if not line.startswith(dropped)))
    assert draw(spec, tmp_path / "plots") == 1
    assert "row vout_trimmed_high: 2 samples at fast_hot, 3 expected" in capsys.readouterr().err


def test_garbled_values_fail(spec, tmp_path, capsys):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("dropout,slow_cold temp=105,129.2", "dropout,slow_cold temp=105,12x.2"))
    assert draw(spec, tmp_path / "plots") == 1
    error = capsys.readouterr().err
    assert "row dropout: value '12x.2' is not a number" in error and error.count("\n") == 2


def test_line_step_needs_a_rise_and_a_fall(spec, tmp_path, capsys):
    time = np.linspace(80 * US, 230 * US, 1501)
    vin = np.interp(time, [0, 100e-6, 101e-6], [1.6, 1.6, 3.3])
    write_dat(spec / "line_step" / "tt_iload_10m", "line_step", ["time", "vin", "vout"], time, vin, vin * 0 + 1.2)
    assert draw(spec, tmp_path / "plots") == 1
    assert "tt_iload_10m: the input needs a rise and a fall" in capsys.readouterr().err


def test_line_step_edges(spec, tmp_path):
    figure = plots.plot_line_step(datasheet.open_run(spec.parent, CONFIG), tmp_path)
    assert figure.is_file()
    time, vin, _ = plots.columns(spec, "line_step", "tt_iload_0.2m", ("time", "vin", "vout"))
    starts = plots.edge_starts(vin)
    assert [(round(time[index] / US, 1), rising) for index, rising in starts[:2]] == [(100.0, True), (150.0, False)]


def test_command_exit_status(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "rolvo.plots", str(tmp_path / "none"), str(tmp_path / "plots")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ") and result.stderr.count("\n") == 1

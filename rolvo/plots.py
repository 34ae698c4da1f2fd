import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from rolvo.measure import VOUT_TARGET, MeasureError, pick, read_wrdata

SIZE = (7.0, 4.5)  # in, 700 x 450 px
DPI = 100
US = 1e-6

LOAD_STEP_RUNS = ("tt", "slow_cold", "fast_hot")
LOOP_RUNS = ("tt_iload_0.2m", "tt_iload_1m", "tt_iload_10m")
STARTUP_RUNS = ("tt_ramp_1u", "fast_hot_ramp_1u")


class PlotError(ValueError):
    pass


# HELPERS


def columns(spec: Path, bench: str, run: str, names: tuple[str, ...]) -> list[np.ndarray]:
    path = spec / bench / run / f"{bench}.dat"
    data = read_wrdata(path)
    try:
        return pick(data, names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def new_figure(rows: int) -> tuple[Figure, list]:
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    for panel in axes:
        panel.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, list(axes)


def save(figure: Figure, name: str, bench: str, runs: list[str], path: Path) -> Path:
    folders = ", ".join(f"{bench}/{run}" for run in runs)
    title = f"{name}, schematic ({folders})"
    figure.suptitle(title, fontsize=10)
    figure.savefig(path, dpi=DPI, metadata={"Title": title})
    return path


# PLOTS


def plot_load_step(spec: Path, out: Path) -> Path:
    runs = [run for run in LOAD_STEP_RUNS if (spec / "load_step" / run).is_dir()]
    if not runs:
        raise PlotError(f"{spec / 'load_step'}: no run folder {', '.join(LOAD_STEP_RUNS)}")

    figure, (error_axes, load_axes) = new_figure(2)
    for run in runs:
        time, vout, iload = columns(spec, "load_step", run, ("time", "vout", "iload"))
        error_axes.plot(time / US, 1e3 * (vout - VOUT_TARGET), linewidth=0.9, label=run)
        load_axes.plot(time / US, 1e3 * iload, linewidth=0.9, label=run)

    error_axes.set_ylabel(f"vout - {VOUT_TARGET:.3f} V (mV)")
    error_axes.legend(fontsize=8)
    load_axes.set_ylabel("iload (mA)")
    load_axes.set_xlabel("time (us)")
    return save(figure, "Load step", "load_step", runs, out / "load_step.png")


def plot_loop_gain(spec: Path, out: Path) -> Path:
    figure, (magnitude_axes, phase_axes) = new_figure(2)
    for run in LOOP_RUNS:
        frequency, t_re, t_im = columns(spec, "loop", run, ("frequency", "t_re", "t_im"))
        gain = t_re + 1j * t_im
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.9, label=run)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.9)

    magnitude_axes.axhline(0, color="grey", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.legend(fontsize=8)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    return save(figure, "Loop gain", "loop", list(LOOP_RUNS), out / "loop_gain.png")


def plot_startup(spec: Path, out: Path) -> Path:
    figure, (axes,) = new_figure(1)
    for run, color in zip(STARTUP_RUNS, ("C0", "C1")):
        time, vin, vout = columns(spec, "startup", run, ("time", "vin", "vout"))
        axes.plot(time / US, vin, color=color, linestyle="--", linewidth=0.9, label=f"{run} vin")
        axes.plot(time / US, vout, color=color, linewidth=0.9, label=f"{run} vout")

    axes.set_ylabel("voltage (V)")
    axes.set_xlabel("time (us)")
    axes.legend(fontsize=8)
    return save(figure, "Start-up", "startup", list(STARTUP_RUNS), out / "startup.png")


# COMMAND LINE

PLOTS = (plot_load_step, plot_loop_gain, plot_startup)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("spec", type=Path, help="spec folder of the run (build/signoff/rolvo/spec)")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for plot in PLOTS:
            plot(args.spec, args.out)
    except (MeasureError, PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

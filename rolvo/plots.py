import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from rolvo.datasheet import DatasheetError, Run, Value, check_complete, open_run
from rolvo.measure import PSRR_SPOT_HZ, VOUT_TARGET, MeasureError, edge_starts, pick, read_wrdata

SIZE = (7.0, 4.5)  # in, 700 x 450 px
DPI = 100
TITLE_WIDTH = 110  # characters a title line, at 8 pt
US = 1e-6
MS = 1e-3

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C2"}
LOAD_STEP_RUNS = CORNERS
LOOP_RUNS = ("tt_iload_0.2m", "tt_iload_1m", "tt_iload_10m")
STARTUP_RUNS = ("tt_ramp_1u", "fast_hot_ramp_1u")
STARTUP_RAMPS = (("1u", US, "us"), ("1m", MS, "ms"))
LINE_STEP_LOADS = (("0.2m", "-"), ("10m", "--"))
LINE_STEP_RUNS = tuple(f"{corner}_iload_{load}" for corner in CORNERS for load, _ in LINE_STEP_LOADS)
EDGE_LEAD = 2 * US
EDGE_SPAN = 45 * US
PSRR_RUNS = CORNERS
DROPOUT_ROWS = ("dropout", "dropout_mismatch")
TRIMMED_ROWS = {"vout_trimmed_low": "lowest output", "vout_trimmed_high": "highest output"}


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


def new_figure(rows: int, sharex: bool = True) -> tuple[Figure, list]:
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=sharex, squeeze=False)[:, 0]
    for panel in axes:
        panel.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, list(axes)


def save(figure: Figure, name: str, record: Run, bench: str, inputs: list[str], path: Path) -> Path:
    title = f"{name}, {record.source(bench).label}, run {record.name}"
    listed = ", ".join(inputs)
    figure.suptitle("\n".join([title, *textwrap.wrap(listed, TITLE_WIDTH)]), fontsize=8)
    figure.savefig(path, dpi=DPI, metadata={"Title": f"{title} ({listed})"})
    return path


def folders(bench: str, runs) -> list[str]:
    return [f"{bench}/{run}" for run in runs]


def row_values(record: Run, names: tuple[str, ...]) -> dict[str, list[Value]]:
    rows = {row.name for row in record.config.rows}
    missing = [name for name in names if name not in rows]
    if missing:
        raise PlotError(f"the configuration has no row {', '.join(missing)}")
    values = record.values()
    empty = [name for name in names if not values[name]]
    if empty:
        raise PlotError(f"{record.values_path}: no value for {' and '.join(empty)}, which the plot needs")
    for row in record.config.rows:
        if row.name in names:
            check_complete(row, values[row.name], record.config)
    return {name: values[name] for name in names}


def limits(record: Run, bench: str) -> list[float]:
    bars = {bar for row in record.config.rows if row.bench == bench and not row.stretch for bar in (row.min, row.max)}
    return sorted(bar for bar in bars if bar is not None)


def condition(value: Value, name: str) -> str:
    for part in value.point.split()[1:]:
        key, _, setting = part.partition("=")
        if key == name:
            return setting
    raise PlotError(f"{value.where}: no condition {name}")


# PLOTS


def plot_load_step(record: Run, out: Path) -> Path:
    spec = record.spec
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
    return save(figure, "Load step", record, "load_step", folders("load_step", runs), out / "load_step.png")


def plot_loop_gain(record: Run, out: Path) -> Path:
    spec = record.spec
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
    return save(figure, "Loop gain", record, "loop", folders("loop", LOOP_RUNS), out / "loop_gain.png")


def plot_startup(record: Run, out: Path) -> Path:
    spec = record.spec
    figure, (axes,) = new_figure(1)
    for run, color in zip(STARTUP_RUNS, ("C0", "C1")):
        time, vin, vout = columns(spec, "startup", run, ("time", "vin", "vout"))
        axes.plot(time / US, vin, color=color, linestyle="--", linewidth=0.9, label=f"{run} vin")
        axes.plot(time / US, vout, color=color, linewidth=0.9, label=f"{run} vout")

    axes.set_ylabel("voltage (V)")
    axes.set_xlabel("time (us)")
    axes.legend(fontsize=8)
    return save(figure, "Start-up", record, "startup", folders("startup", STARTUP_RUNS), out / "startup.png")


def plot_startup_ramps(record: Run, out: Path) -> Path:
    figure, axes = new_figure(len(STARTUP_RAMPS), sharex=False)
    runs = []
    for panel, (ramp, scale, unit) in zip(axes, STARTUP_RAMPS):
        for corner in CORNERS:
            run = f"{corner}_ramp_{ramp}"
            time, vin, vout = columns(record.spec, "startup", run, ("time", "vin", "vout"))
            color = COLORS[corner]
            panel.plot(time / scale, vin, color=color, linestyle="--", linewidth=0.7)
            panel.plot(time / scale, vout, color=color, linewidth=0.9, label=corner)
            runs.append(run)
        panel.set_ylabel("vin (dashed), vout (V)")
        panel.set_xlabel(f"time ({unit}), input ramp of {ramp}s")
    axes[0].legend(fontsize=8)
    path = out / "startup_ramps.png"
    return save(figure, "Start-up at both ramps", record, "startup", folders("startup", runs), path)


def plot_line_step(record: Run, out: Path) -> Path:
    figure, (rise_axes, fall_axes) = new_figure(2)
    styles = dict(LINE_STEP_LOADS)
    for run in LINE_STEP_RUNS:
        time, vin, vout = columns(record.spec, "line_step", run, ("time", "vin", "vout"))
        # First rise and first fall of the record
        edges = {rising: time[index] for index, rising in reversed(edge_starts(vin))}
        if set(edges) != {True, False}:
            raise PlotError(f"{record.spec / 'line_step' / run}: the input needs a rise and a fall")

        corner, _, load = run.partition("_iload_")
        for panel, rising in ((rise_axes, True), (fall_axes, False)):
            start = edges[rising]
            window = (time >= start - EDGE_LEAD) & (time <= start + EDGE_SPAN)
            panel.plot((time[window] - start) / US, vout[window], color=COLORS[corner], linestyle=styles[load],
                       linewidth=0.9, label=f"{corner}, {load}A")

    for panel, edge in ((rise_axes, "rise 1.6 to 3.3 V"), (fall_axes, "fall 3.3 to 1.6 V")):
        for bar in limits(record, "line_step"):
            panel.axhline(bar, color="grey", linestyle=":", linewidth=0.8)
        panel.set_ylabel(f"vout (V), {edge}")
    rise_axes.legend(fontsize=7, ncol=3)
    fall_axes.set_xlabel("time from the start of the input edge (us)")
    return save(figure, "Line step", record, "line_step", folders("line_step", LINE_STEP_RUNS), out / "line_step.png")


def plot_psrr(record: Run, out: Path) -> Path:
    figure, (axes,) = new_figure(1)
    lowest = []
    for run in PSRR_RUNS:
        frequency, a_re, a_im = columns(record.spec, "psrr", run, ("frequency", "a_re", "a_im"))
        magnitude = np.abs(a_re + 1j * a_im)
        if np.any(magnitude == 0):
            raise PlotError(f"{record.spec / 'psrr' / run}: zero supply gain in the sweep")
        axes.semilogx(frequency, -20 * np.log10(magnitude), color=COLORS[run], linewidth=0.9, label=run)
        lowest.append(frequency[0])

    # Each limit is drawn where its figure is measured
    spots = {"psrr_dc_db": min(lowest), "psrr_100k_db": PSRR_SPOT_HZ}
    for row in record.config.rows:
        if row.bench == "psrr" and row.min is not None and row.quantity in spots and not row.samples:
            axes.plot([spots[row.quantity]], [row.min], marker="^", color="grey", linestyle="none")
    axes.set_ylabel("PSRR (dB), limits as triangles")
    axes.set_xlabel("frequency (Hz)")
    axes.legend(fontsize=8)
    return save(figure, "PSRR at 1 mA", record, "psrr", folders("psrr", PSRR_RUNS), out / "psrr.png")


def plot_dropout_temperature(record: Run, out: Path) -> Path:
    nominal, samples = row_values(record, DROPOUT_ROWS).values()
    figure, (axes,) = new_figure(1)

    highest: dict[float, float] = {}
    for value in nominal:
        temp = float(condition(value, "temp"))
        highest[temp] = max(highest.get(temp, value.number), value.number)
    temps = sorted(highest)
    axes.plot(temps, [highest[temp] for temp in temps], color="C1", marker="o", linewidth=0.9, label="nominal")
    axes.plot([float(condition(value, "temp")) for value in samples], [value.number for value in samples],
              color="grey", marker=".", linestyle="none", alpha=0.6, label=f"{len(samples)} mismatch samples")
    for bar in limits(record, "dropout"):
        axes.axhline(bar, color="grey", linestyle=":", linewidth=0.8)

    corners = sorted({value.corner for value in nominal + samples})
    axes.set_xticks(temps)
    axes.set_ylabel("dropout at 10 mA (mV)")
    axes.set_xlabel(f"temperature (°C), {', '.join(corners)}")
    axes.legend(fontsize=8)
    return save(figure, "Dropout against temperature", record, "dropout",
                [f"values.csv {name}" for name in DROPOUT_ROWS], out / "dropout_temperature.png")


def plot_trimmed_output(record: Run, out: Path) -> Path:
    found = row_values(record, tuple(TRIMMED_ROWS))
    rows = {row.name: row for row in record.config.rows}
    numbers = [value.number for values in found.values() for value in values]
    bars = [bar for name in TRIMMED_ROWS for bar in (rows[name].min, rows[name].max) if bar is not None]
    low, high = min(numbers + bars), max(numbers + bars)
    bins = np.linspace(low - 0.05 * (high - low), high + 0.05 * (high - low), 41)

    figure, axes = new_figure(len(TRIMMED_ROWS))
    for panel, name in zip(axes, TRIMMED_ROWS):
        corners = sorted({value.corner for value in found[name]}, key=lambda corner: (corner not in CORNERS, corner))
        groups = [[value.number for value in found[name] if value.corner == corner] for corner in corners]
        colors = [COLORS.get(corner, "C3") for corner in corners]
        panel.hist(groups, bins=bins, stacked=True, color=colors, label=corners)
        for bar in (rows[name].min, rows[name].max):
            if bar is not None:
                panel.axvline(bar, color="grey", linestyle=":", linewidth=0.8)
        panel.axvline(VOUT_TARGET, color="black", linewidth=0.6)
        panel.set_ylabel(f"dies, {TRIMMED_ROWS[name]}")
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("output after trim (V)")
    return save(figure, "Output after trim", record, "trim",
                [f"values.csv {name}" for name in TRIMMED_ROWS], out / "trimmed_output.png")


# COMMAND LINE

PLOTS = (
    plot_load_step,
    plot_loop_gain,
    plot_startup,
    plot_startup_ramps,
    plot_line_step,
    plot_psrr,
    plot_dropout_temperature,
    plot_trimmed_output,
)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("spec", type=Path, help="spec folder of the run (build/signoff/rolvo/spec)")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--config", type=Path, help="configuration of the run (signoff/NAME.toml by its name)")
    args = parser.parse_args(argv)

    try:
        record = open_run(args.spec.parent, args.config)
        args.out.mkdir(parents=True, exist_ok=True)
    except (DatasheetError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Draw every curve that can be drawn, then fail for the rest
    status = 0
    for plot in PLOTS:
        try:
            plot(record, args.out)
        except (MeasureError, PlotError, DatasheetError, OSError) as error:
            print(f"plots: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

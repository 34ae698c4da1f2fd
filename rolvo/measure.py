"""Bench figures from the wrdata file that each rolvo deck leaves in its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VOUT_TARGET = 1.2  # V
MIN_ROWS = 10
INCREASING_SCALES = ("time", "frequency")
US = 1e-6

PLATEAU_TOLERANCE = 0.01  # of the plateau current
PLATEAU_MIN = 20 * US
PLATEAU_WINDOW = 10 * US
STEP_LEAD = 1 * US
LOOP_PHASE_LIMIT = 30.0  # deg at the lowest frequency
PSRR_DC_MAX_HZ = 10.0
PSRR_SPOT_HZ = 1e5
DROPOUT_TOP_MIN = 1.6  # V, the lowest input, where the die still regulates
DROPOUT_FALL = 0.98
TOP_TOLERANCE = 1e-3  # V
SETTLE_WINDOW = 10 * US
SETTLE_TOLERANCE = 0.02
STARTUP_BAND = 0.02
DIP_MIN = 0.1  # V
EDGE_STILL = 1e-6  # V a sample, the input on a plateau
SHORT_ON = 0.5  # S, the short has begun
SHORT_HELD = 0.999  # S, the short is fully on
SHORT_OFF = 1e-6  # S, zero but for rounding at the breakpoint
SHORT_WINDOW = 5 * US  # the shortest plateau, and the ripple window before the release
RELEASE_WINDOW = 20 * US  # after the release ends, for the lowest output
LIMIT_LEAD = 2 * US  # the reference before the load ramp
LIMIT_FALL = 0.98
RESTART_LEVEL = 1.0  # V
EDGE_PLATEAU_MIN = 10 * US


class MeasureError(ValueError):
    """The record cannot give a trustworthy figure."""


# READER


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0][1]
    if is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    table = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not np.all(np.isfinite(table[index])):
            raise MeasureError(f"{path}:{number}: value is not finite")

    data = dict(zip(names, table.T))
    for scale in INCREASING_SCALES:
        if scale in data and np.any(np.diff(data[scale]) <= 0):
            raise MeasureError(f"{path}: {scale} is not increasing")
    return data


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def pick(data: dict[str, np.ndarray], names: tuple[str, ...]) -> list[np.ndarray]:
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"missing column {' '.join(missing)} (have {' '.join(data)})")
    return [data[name] for name in names]


# HELPERS


def crossing(x0: float, x1: float, y0: float, y1: float, level: float) -> float:
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def window(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples between start and stop, with the window edges interpolated."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return t, v


def window_mean(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Time-weighted mean over the window."""
    t, v = window(time, values, start, stop)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def window_span(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Peak-to-peak over the window."""
    _, v = window(time, values, start, stop)
    return float(v.max() - v.min())


def ramp_end(time: np.ndarray, vin: np.ndarray) -> float:
    level = vin.max() - TOP_TOLERANCE
    reached = int(np.argmax(vin >= level))
    if reached == 0:
        return float(time[0])
    return crossing(time[reached - 1], time[reached], vin[reached - 1], vin[reached], level)


def need_length(time: np.ndarray, length: float) -> None:
    if time[-1] - time[0] < length:
        raise MeasureError(
            f"record is {(time[-1] - time[0]) / US:.3g} us long, {length / US:.3g} us needed"
        )


# LOAD STEP


def plateaus(
    time: np.ndarray, iload: np.ndarray, length: float = PLATEAU_MIN
) -> list[tuple[int, int]]:
    """First and last index of every stretch within 1 % of its first sample for length."""
    found = []
    start = 0
    while start < len(iload) - 1:
        level = iload[start]
        away = np.flatnonzero(np.abs(iload[start:] - level) > PLATEAU_TOLERANCE * abs(level))
        stop = start + away[0] - 1 if away.size else len(iload) - 1
        if time[stop] - time[start] >= length:
            found.append((start, stop))
            start = stop + 1
        else:
            start += 1
    return found


def load_step(time: np.ndarray, vout: np.ndarray, iload: np.ndarray) -> dict[str, float]:
    stretches = plateaus(time, iload)
    if len(stretches) < 2:
        raise MeasureError(f"{len(stretches)} load plateau found, at least 2 needed")

    errors = []
    for start, stop in stretches:
        window = slice(start, stop + 1)
        settled = time[window] >= time[stop] - PLATEAU_WINDOW
        errors.append(np.max(np.abs(vout[window][settled] - VOUT_TARGET)))

    undershoots = []
    for (low_start, low_stop), (high_start, high_stop) in zip(stretches, stretches[1:]):
        if iload[high_start : high_stop + 1].mean() <= iload[low_start : low_stop + 1].mean():
            continue
        before = window_mean(time, vout, time[low_stop] - STEP_LEAD, time[low_stop])
        lowest = vout[low_stop : high_stop + 1].min()
        undershoots.append(max(0.0, before - lowest))
    if not undershoots:
        raise MeasureError("no rising load step between plateaus")

    return {"vout_error_mv": 1e3 * max(errors), "undershoot_mv": 1e3 * max(undershoots)}


# LOOP GAIN


def loop(frequency: np.ndarray, t_re: np.ndarray, t_im: np.ndarray) -> dict[str, float]:
    gain = t_re + 1j * t_im
    magnitude = np.abs(gain)
    if frequency[0] <= 0 or np.any(magnitude == 0):
        raise MeasureError("zero frequency or zero loop gain in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOOP_PHASE_LIMIT:
        raise MeasureError(
            f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, sign convention is wrong"
        )
    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} below 1 at the lowest frequency")

    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    above = log_m >= 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise MeasureError("|T| never falls below 1 in the sweep")

    crossings = []
    for k in changes:
        at = crossing(log_f[k], log_f[k + 1], log_m[k], log_m[k + 1], 0.0)
        phase_at = float(np.interp(at, log_f[k : k + 2], phase[k : k + 2]))
        crossings.append((10**at, 180.0 + phase_at))

    return {
        "ugf_hz": crossings[0][0],
        "pm_deg": min(margin for _, margin in crossings),
        "dc_gain_db": 20 * float(log_m[0]),
    }


# SUPPLY REJECTION


def psrr(frequency: np.ndarray, a_re: np.ndarray, a_im: np.ndarray) -> dict[str, float]:
    magnitude = np.abs(a_re + 1j * a_im)
    if np.any(magnitude == 0):
        raise MeasureError("zero supply gain in the sweep")
    if frequency[0] > PSRR_DC_MAX_HZ:
        raise MeasureError(f"sweep starts at {frequency[0]:.3g} Hz, above {PSRR_DC_MAX_HZ:g} Hz")
    if not frequency[0] <= PSRR_SPOT_HZ <= frequency[-1]:
        raise MeasureError(f"{PSRR_SPOT_HZ:g} Hz outside the sweep")
    rejection = -20 * np.log10(magnitude)
    spot = np.interp(np.log10(PSRR_SPOT_HZ), np.log10(frequency), rejection)
    return {"psrr_dc_db": float(rejection[0]), "psrr_100k_db": float(spot)}


# DROPOUT


def dropout(supply: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    """Samples come in the order the supply falls, from the last one within 1 mV of the top."""
    highest = float(supply.max())
    if highest < DROPOUT_TOP_MIN - TOP_TOLERANCE:
        raise MeasureError(f"highest supply {highest:.3f} V, {DROPOUT_TOP_MIN} V needed")
    top = int(np.flatnonzero(supply >= highest - TOP_TOLERANCE)[-1])

    if vout[top] <= 0:
        raise MeasureError(f"vout {vout[top]:.4f} V at the highest supply")
    level = DROPOUT_FALL * vout[top]
    fallen = np.flatnonzero(vout[top:] <= level)
    if fallen.size == 0:
        raise MeasureError(f"vout never falls to {level:.4f} V")
    k = top + int(fallen[0])
    supply_at = crossing(supply[k - 1], supply[k], vout[k - 1], vout[k], level)
    return {"dropout_mv": 1e3 * (supply_at - level)}


def sweep_from_top(supply: np.ndarray, vout: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    if supply[-1] > supply[0]:
        supply, vout = supply[::-1], vout[::-1]
    if np.any(np.diff(supply) >= 0):
        raise MeasureError("v-sweep is not monotonic")
    return supply, vout


# QUIESCENT CURRENT


def iq(time: np.ndarray, ivin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    need_length(time, 2 * SETTLE_WINDOW)
    end = time[-1]
    last = window_mean(time, ivin, end - SETTLE_WINDOW, end)
    before = window_mean(time, ivin, end - 2 * SETTLE_WINDOW, end - SETTLE_WINDOW)
    if abs(last - before) > SETTLE_TOLERANCE * abs(last):
        raise MeasureError(f"not settled: {before * 1e6:.4g} uA, then {last * 1e6:.4g} uA")
    ripple = window_span(time, vout, end - SETTLE_WINDOW, end)
    return {"ignd_ua": 1e6 * last, "ripple_mv": 1e3 * ripple}


# START-UP


def regulation_entry(time: np.ndarray, vout: np.ndarray) -> float:
    """Time of the last entry into 2 % of 1.200 V, which vout must hold at the end."""
    low = VOUT_TARGET * (1 - STARTUP_BAND)
    high = VOUT_TARGET * (1 + STARTUP_BAND)
    inside = (vout >= low) & (vout <= high)
    if not inside[-1]:
        raise MeasureError(f"vout {vout[-1]:.4f} V outside {low:.3f}..{high:.3f} V at the end")

    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(time[0])
    k = int(outside[-1])
    edge = high if vout[k] > high else low
    return crossing(time[k], time[k + 1], vout[k], vout[k + 1], edge)


def startup(time: np.ndarray, vin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    settle = max(0.0, regulation_entry(time, vout) - ramp_end(time, vin))
    return {"t_reg_us": settle / US, "vout_peak": float(vout.max())}


def brownout(time: np.ndarray, vin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    """The input starts high, dips and comes back; time is counted from its return."""
    top = vin.max()
    bottom = int(np.argmin(vin))
    if top - vin[bottom] < DIP_MIN:
        raise MeasureError(f"the input dips only {1e3 * (top - vin[bottom]):.3g} mV")
    back = np.flatnonzero(vin[bottom:] >= top - TOP_TOLERANCE)
    if back.size == 0:
        raise MeasureError("the input never returns to its starting level")
    k = bottom + int(back[0])
    returned = crossing(time[k - 1], time[k], vin[k - 1], vin[k], top - TOP_TOLERANCE)
    settle = max(0.0, regulation_entry(time, vout) - returned)
    return {"t_reg_us": settle / US, "vout_peak": float(vout.max())}


def core_start(time: np.ndarray, vin: np.ndarray, icore: np.ndarray) -> dict[str, float]:
    need_length(time, SETTLE_WINDOW)
    start = time[-1] - SETTLE_WINDOW
    ramp = ramp_end(time, vin)
    if start < ramp:
        raise MeasureError(f"the last 10 us begin before the ramp ends at {ramp / US:.4g} us")
    return {"icore_ua": 1e6 * window_mean(time, icore, start, time[-1])}


# LINE STEP


def edge_starts(vin: np.ndarray) -> list[tuple[int, bool]]:
    """Index where each input edge leaves its plateau, and whether it rises.

    An edge is a crossing of the middle of the input's swing; it starts where
    the input, walked back from the crossing, stops moving in the edge's
    direction."""
    low, high = vin.min(), vin.max()
    if high - low < TOP_TOLERANCE:
        raise MeasureError("the input never steps")
    above = vin > (low + high) / 2
    starts = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        rising = bool(above[k])
        step = np.diff(vin[:k]) if rising else -np.diff(vin[:k])
        still = np.flatnonzero(step <= EDGE_STILL)
        starts.append((int(still[-1]) + 1 if still.size else 0, rising))
    return starts


def line_step(time: np.ndarray, vin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    need_length(time, 2 * SETTLE_WINDOW)
    settled = time >= time[0] + SETTLE_WINDOW
    starts = edge_starts(vin)
    if not any(rising for _, rising in starts) or all(rising for _, rising in starts):
        raise MeasureError("the input needs both a rising and a falling edge")

    lowest = {True: np.inf, False: np.inf}
    bounds = [start for start, _ in starts] + [len(time)]
    for (start, rising), stop in zip(starts, bounds[1:]):
        lowest[rising] = min(lowest[rising], float(vout[start:stop].min()))
    return {
        "vout_peak": float(vout[settled].max()),
        "vout_dip": lowest[False],
        "vout_rise_dip": lowest[True],
    }


# OUTPUT SHORT


def short_phases(time: np.ndarray, gshort: np.ndarray) -> tuple[int, int, float]:
    """Index of the short's start and of the release's start, and the time the release ends."""
    on = np.flatnonzero(gshort >= SHORT_ON)
    if on.size == 0:
        raise MeasureError(f"no short: gshort never reaches {SHORT_ON:g} S")
    held = np.flatnonzero(gshort >= SHORT_HELD)
    if held.size == 0:
        raise MeasureError(f"no plateau: gshort never reaches {SHORT_HELD:g} S")
    release = int(held[-1])
    before = np.flatnonzero(gshort[:release] < SHORT_HELD)
    plateau = int(before[-1]) + 1 if before.size else 0
    if time[release] - time[plateau] < SHORT_WINDOW:
        held_us = (time[release] - time[plateau]) / US
        raise MeasureError(f"no plateau: gshort held for {held_us:.3g} us, 5 us needed")
    if release == len(gshort) - 1:
        raise MeasureError("no release: gshort is still on at the end")
    off = np.flatnonzero(gshort[release:] <= SHORT_OFF)
    if off.size == 0:
        raise MeasureError("gshort never returns to zero after the release")
    k = release + int(off[0])
    return int(on[0]), release, crossing(time[k - 1], time[k], gshort[k - 1], gshort[k], 0.0)


def short(
    time: np.ndarray, vout: np.ndarray, ivin: np.ndarray, gshort: np.ndarray
) -> dict[str, float]:
    start, release, released = short_phases(time, gshort)
    peak = float(ivin[start : release + 1].max())
    if peak <= 0:
        raise MeasureError(f"ivin peaks at {1e3 * peak:.3g} mA in the short, sign is wrong")
    settled = window_mean(time, ivin, time[release] - SHORT_WINDOW, time[release])
    ripple = window_span(time, ivin, time[release] - SHORT_WINDOW, time[release])
    if time[-1] < released + RELEASE_WINDOW:
        after_us = (time[-1] - released) / US
        raise MeasureError(f"the record ends {after_us:.3g} us after the release, 20 us needed")
    _, after = window(time, vout, released, released + RELEASE_WINDOW)
    return {
        "ilimit_ma": 1e3 * settled,
        "ipeak_ma": 1e3 * peak,
        "ilimit_ripple_ma": 1e3 * ripple,
        "vout_peak": float(vout[release:].max()),
        "vout_dip": float(after.min()),
        "t_reg_us": max(0.0, regulation_entry(time, vout) - released) / US,
    }


# CURRENT LIMIT


def limit(time: np.ndarray, iload: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    """The load current at which vout has fallen 2 % below its level before the ramp."""
    start_level = iload[0] + PLATEAU_TOLERANCE * abs(iload[0])
    moved = np.flatnonzero(iload > start_level)
    if moved.size == 0:
        raise MeasureError("the load never ramps up")
    m = int(moved[0])
    ramp = crossing(time[m - 1], time[m], iload[m - 1], iload[m], start_level)
    if ramp - LIMIT_LEAD < time[0]:
        raise MeasureError(f"the ramp starts at {ramp / US:.3g} us, 2 us before it needed")

    level = LIMIT_FALL * window_mean(time, vout, ramp - LIMIT_LEAD, ramp)
    fallen = np.flatnonzero(vout[m - 1 :] <= level)
    if fallen.size == 0:
        raise MeasureError(f"vout never falls to {level:.4f} V")
    k = m - 1 + int(fallen[0])
    if k == m - 1:
        raise MeasureError(f"vout is already below {level:.4f} V where the ramp starts")
    return {"iout_limit_ma": 1e3 * crossing(iload[k - 1], iload[k], vout[k - 1], vout[k], level)}


# INPUT GLITCH


def glitch(time: np.ndarray, vin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    """vout from the start of the input's dip to the end."""
    bottom = int(np.argmin(vin))
    depth = vin[: bottom + 1].max() - vin[bottom]
    if depth < DIP_MIN:
        raise MeasureError(f"the input dips only {1e3 * depth:.3g} mV")
    falls = [start for start, rising in edge_starts(vin) if not rising and start <= bottom]
    if not falls:
        raise MeasureError("the input's dip does not cross the middle of its swing")
    after = vout[falls[-1] :]
    return {"vout_dip": float(after.min()), "vout_peak": float(after.max())}


# RE-ARM


def rearm(time: np.ndarray, vin: np.ndarray, vout: np.ndarray) -> dict[str, float]:
    """Falls of vout below 1.0 V after it first reaches 2 % under 1.200 V."""
    level = VOUT_TARGET * (1 - STARTUP_BAND)
    reached = np.flatnonzero(vout >= level)
    if reached.size == 0:
        raise MeasureError(f"vout never reaches {level:.3f} V")
    k = int(reached[0])
    if k == 0:
        raise MeasureError(f"vout starts at {vout[0]:.4f} V, already regulated")
    below = vout[k:] < RESTART_LEVEL
    return {
        "restarts": float(np.count_nonzero(below[1:] & ~below[:-1])),
        "vin_start": crossing(vin[k - 1], vin[k], vout[k - 1], vout[k], level),
    }


# LOAD EDGES


def load_edges(time: np.ndarray, iload: np.ndarray) -> tuple[int, int]:
    """Index where the first falling load edge starts, and the first rising one after it."""
    stretches = plateaus(time, iload, EDGE_PLATEAU_MIN)
    levels = [iload[start : stop + 1].mean() for start, stop in stretches]
    pairs = zip(stretches, levels, levels[1:])
    edges = [(stop, after > before) for (_, stop), before, after in pairs]
    falls = [stop for stop, rising in edges if not rising]
    rises = [stop for stop, rising in edges if rising and falls and stop > falls[0]]
    if not rises:
        raise MeasureError(f"{len(stretches)} load plateau found, no fall then rise among them")
    return falls[0], rises[0]


def load_edge(time: np.ndarray, vout: np.ndarray, iload: np.ndarray) -> dict[str, float]:
    fall, rise = load_edges(time, iload)
    return {"vout_peak": float(vout[fall : rise + 1].max()), "vout_dip": float(vout[rise:].min())}


# COMMAND LINE

BENCHES = {
    "load_step": (load_step, ("time", "vout", "iload")),
    "loop": (loop, ("frequency", "t_re", "t_im")),
    "psrr": (psrr, ("frequency", "a_re", "a_im")),
    "dropout": (dropout, ("time", "vin", "vout")),  # or v-sweep and vout
    "iq": (iq, ("time", "ivin", "vout")),
    "startup": (startup, ("time", "vin", "vout")),
    "core_start": (core_start, ("time", "vin", "icore")),
    "brownout": (brownout, ("time", "vin", "vout")),
    "line_step": (line_step, ("time", "vin", "vout")),
    "short": (short, ("time", "vout", "ivin", "gshort")),  # vin is recorded but not measured
    "limit": (limit, ("time", "iload", "vout")),
    "glitch": (glitch, ("time", "vin", "vout")),
    "rearm": (rearm, ("time", "vin", "vout")),
    "load_edge": (load_edge, ("time", "vout", "iload")),
}


def figures(bench: str, data: dict[str, np.ndarray]) -> dict[str, float]:
    function, names = BENCHES[bench]
    if bench == "dropout":
        if "v-sweep" in data:
            arrays = sweep_from_top(*pick(data, ("v-sweep", "vout")))
        else:
            arrays = pick(data, names)[1:]  # time only orders the samples
    else:
        arrays = pick(data, names)

    values = function(*arrays)
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return values


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder, in place of SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        data = read_wrdata(Path(folder) / f"{args.bench}.dat")
        values = figures(args.bench, data)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

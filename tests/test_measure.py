import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datfiles import write_dat
from rolvo import measure
from rolvo.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6


# LOAD STEP

EDGE = 1 * US


def load_record(levels_ma, lengths_us, offsets_mv, dips_mv):
    """Plateaus with 1 us edges. vout sits at 1.2 V plus the plateau offset and
    dips by a triangle of the given depth from the start of the edge into it."""
    knots_t, knots_i, changes = [0.0], [levels_ma[0] * 1e-3], []
    t = 0.0
    for index, length in enumerate(lengths_us):
        t += length * US
        knots_t.append(t)
        knots_i.append(levels_ma[index] * 1e-3)
        if index + 1 < len(levels_ma):
            changes.append(t)
            t += EDGE
            knots_t.append(t)
            knots_i.append(levels_ma[index + 1] * 1e-3)
    time = np.arange(0.0, t + 0.01 * US, 0.01 * US)
    iload = np.interp(time, knots_t, knots_i)

    vout = np.full_like(time, 1.2 + offsets_mv[0] * 1e-3)
    for change, offset, dip in zip(changes, offsets_mv[1:], dips_mv):
        after = time > change
        vout[after] = 1.2 + offset * 1e-3
        shape = np.interp(time, [change, change + 2 * US, change + 6 * US], [0.0, 1.0, 0.0])
        vout -= dip * 1e-3 * shape
    return time, vout, iload


def test_load_step_sequence():
    time, vout, iload = load_record(
        [1, 10, 1, 0.2], [40, 40, 40, 40], offsets_mv=[1, -4, 2, 3], dips_mv=[60, 90, 20]
    )
    values = measure.load_step(time, vout, iload)
    assert values["vout_error_mv"] == pytest.approx(4.0, abs=1e-6)
    # falling steps dip deeper here but must be ignored
    assert values["undershoot_mv"] == pytest.approx(1 - (-4) + 60, abs=0.05)


def test_load_step_plateaus_from_current():
    time, vout, iload = load_record([1, 10, 1], [25, 55, 30], [0, 0, 0], [30, 0])
    found = measure.plateaus(time, iload)
    spans = [(time[stop] - time[start]) / US for start, stop in found]
    assert spans == pytest.approx([25, 55, 30], abs=0.05)
    assert measure.load_step(time, vout, iload)["undershoot_mv"] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("offsets, worst", [([-7, 2, 1], 7.0), ([1, 2, -7], 7.0), ([1, 5, 2], 5.0)])
def test_load_step_worst_plateau(offsets, worst):
    time, vout, iload = load_record([1, 10, 1], [40, 40, 40], offsets, [0, 0])
    assert measure.load_step(time, vout, iload)["vout_error_mv"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("dips, worst", [([30, 70], 70.0), ([70, 30], 70.0)])
def test_load_step_worst_step(dips, worst):
    time, vout, iload = load_record([1, 4, 10], [40, 40, 40], [0, 0, 0], dips)
    assert measure.load_step(time, vout, iload)["undershoot_mv"] == pytest.approx(worst, abs=0.05)


def test_load_step_needs_rising_step():
    time, vout, iload = load_record([10, 1, 0.2], [40, 40, 40], [0, 0, 0], [0, 0])
    with pytest.raises(MeasureError, match="rising"):
        measure.load_step(time, vout, iload)


def test_load_step_needs_two_plateaus():
    time = np.linspace(0, 60 * US, 601)
    iload = np.linspace(1e-3, 10e-3, 601)
    with pytest.raises(MeasureError, match="plateau"):
        measure.load_step(time, np.full_like(time, 1.2), iload)


# LOOP GAIN


def two_pole(frequency, gain, pole1_hz, pole2_hz, sign=1):
    s = 2j * np.pi * frequency
    t = sign * gain / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))
    return t.real, t.imag


def two_pole_crossover(gain, pole1_hz, pole2_hz):
    # (1 + x/p1^2)(1 + x/p2^2) = A0^2 in x = f^2
    a = 1 / (pole1_hz**2 * pole2_hz**2)
    b = 1 / pole1_hz**2 + 1 / pole2_hz**2
    c = 1 - gain**2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(f / pole1_hz) + math.atan(f / pole2_hz))
    return f, margin


@pytest.mark.parametrize(
    "gain, pole1, pole2", [(1000, 1e3, 1e6), (3000, 100, 1e6), (300, 1e3, 1e5)]
)
def test_loop_two_pole(gain, pole1, pole2):
    frequency = np.logspace(0, 9, 9 * 40 + 1)
    values = measure.loop(frequency, *two_pole(frequency, gain, pole1, pole2))
    ugf, margin = two_pole_crossover(gain, pole1, pole2)
    assert values["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_loop_sign_error_fails():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(MeasureError, match="sign"):
        measure.loop(frequency, *two_pole(frequency, 1000, 1e3, 1e6, sign=-1))


def test_loop_needs_gain_at_low_frequency():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(MeasureError, match="below 1"):
        measure.loop(frequency, *two_pole(frequency, 0.5, 1e3, 1e6))


def test_loop_needs_crossing():
    frequency = np.logspace(0, 4, 161)
    with pytest.raises(MeasureError, match="never"):
        measure.loop(frequency, *two_pole(frequency, 1000, 1e3, 1e6))


def piecewise_gain(frequency, log_f_knots, log_m_knots, phase_knots):
    """log |T| and phase linear in log f between knots, so crossings interpolate exactly."""
    log_f = np.log10(frequency)
    magnitude = 10 ** np.interp(log_f, log_f_knots, log_m_knots)
    phase = np.radians(np.interp(log_f, *zip(*phase_knots)))
    t = magnitude * np.exp(1j * phase)
    return t.real, t.imag


@pytest.mark.parametrize("margins", [(40, 60, 70), (70, 60, 40), (70, 40, 60)])
def test_loop_worst_crossing(margins):
    # |T| falls through 1 at 10^2.6 Hz, rises at 10^3.8 Hz, falls again at 10^4.6 Hz
    frequency = np.logspace(0, 7, 57)
    log_f_knots = [0, 2, 3.2, 4.2, 5.2, 7]
    log_m_knots = [2, 0.6, -0.6, 0.4, -0.6, -2]
    first, second, third = (margin - 180 for margin in margins)
    phase_knots = [(0, -5), (2.4, first), (2.7, first), (3.7, second), (3.9, second)]
    phase_knots += [(4.4, third), (4.7, third), (7, third - 60)]
    gain = piecewise_gain(frequency, log_f_knots, log_m_knots, phase_knots)
    values = measure.loop(frequency, *gain)
    assert values["ugf_hz"] == pytest.approx(10**2.6, rel=1e-9)
    assert values["pm_deg"] == pytest.approx(40.0, abs=1e-9)


# SUPPLY REJECTION


def supply_gain(frequency):
    # 1e-3 (1 + s/10k) / (1 + s/1M): |A| = 0.01 at exactly 100 kHz
    s = 2j * np.pi * frequency
    a = 1e-3 * (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6))
    return a.real, a.imag


def test_psrr():
    # coarse on purpose: interpolating in linear f reads 40.16 dB
    frequency = np.logspace(np.log10(1.3), 7, 40)
    values = measure.psrr(frequency, *supply_gain(frequency))
    assert values["psrr_dc_db"] == pytest.approx(60.0, abs=0.01)
    assert values["psrr_100k_db"] == pytest.approx(40.0, abs=0.02)


def test_psrr_needs_low_start():
    frequency = np.logspace(np.log10(20), 7, 100)
    with pytest.raises(MeasureError, match="starts"):
        measure.psrr(frequency, *supply_gain(frequency))


def test_psrr_needs_100k():
    frequency = np.logspace(0, 4.7, 100)
    with pytest.raises(MeasureError, match="outside"):
        measure.psrr(frequency, *supply_gain(frequency))


# DROPOUT


def falling_output(supply):
    # 10 mV line slope above 1.5 V, then 0.5 V/V below
    regulated = 1.2 + 0.01 * (supply - 1.5) / 1.8
    return np.where(supply >= 1.5, regulated, 1.2 - 0.5 * (1.5 - supply))


def expected_dropout_mv():
    level = 0.98 * 1.21
    supply = 1.5 - (1.2 - level) / 0.5
    return 1e3 * (supply - level)


def test_dropout_sweep_down():
    supply = np.linspace(3.3, 1.0, 2301)
    values = measure.dropout(supply, falling_output(supply))
    assert values["dropout_mv"] == pytest.approx(expected_dropout_mv(), abs=0.01)


def test_dropout_from_the_lowest_input():
    supply = np.linspace(1.6, 1.0, 601)
    level = 0.98 * float(falling_output(np.array([1.6]))[0])
    values = measure.dropout(supply, falling_output(supply))
    assert values["dropout_mv"] == pytest.approx(1e3 * (1.5 - (1.2 - level) / 0.5 - level), abs=0.01)


def test_dropout_time_form(tmp_path):
    time = np.linspace(0, 200 * US, 4001)
    vin = np.interp(time, [0, 20 * US, 60 * US, 200 * US], [0, 3.3, 3.3, 1.0])
    vout = falling_output(vin)
    vout[time < 60 * US] = np.minimum(vout[time < 60 * US], 1.21)
    write_dat(tmp_path, "dropout", ["time", "vin", "vout"], time, vin, vout)
    assert measure.main(["dropout", "--dir", str(tmp_path)]) == 0
    values = measure.figures("dropout", measure.read_wrdata(tmp_path / "dropout.dat"))
    assert values["dropout_mv"] == pytest.approx(expected_dropout_mv(), abs=0.01)


def test_dropout_rising_sweep(tmp_path):
    supply = np.linspace(1.0, 3.3, 2301)
    write_dat(tmp_path, "dropout", ["v-sweep", "vout"], supply, falling_output(supply))
    values = measure.figures("dropout", measure.read_wrdata(tmp_path / "dropout.dat"))
    assert values["dropout_mv"] == pytest.approx(expected_dropout_mv(), abs=0.01)


def test_dropout_needs_high_supply():
    supply = np.linspace(1.55, 1.0, 56)
    with pytest.raises(MeasureError, match="highest"):
        measure.dropout(supply, falling_output(supply))


def test_dropout_needs_fall():
    supply = np.linspace(3.3, 1.6, 171)
    with pytest.raises(MeasureError, match="never"):
        measure.dropout(supply, falling_output(supply))


# QUIESCENT CURRENT


def test_iq_time_weighted():
    # dense samples where the ripple is high, so a plain sample mean reads high
    coarse = np.linspace(0, 50 * US, 101)
    dense = np.concatenate([np.linspace(k * 10 * US, k * 10 * US + 5 * US, 200) for k in range(5)])
    time = np.unique(np.concatenate([coarse, dense]))
    knots = np.arange(0, 52.5, 2.5) * US
    ripple = np.resize([0.0, 1e-6, 0.0, -1e-6], knots.size)
    ivin = 30e-6 + np.interp(time, knots, ripple)
    assert ivin[time >= 30 * US].mean() > 30.3e-6
    assert measure.iq(time, ivin, flat(time))["ignd_ua"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("slope_per_us, settled", [(0.0015, True), (0.003, False)])
def test_iq_drift(slope_per_us, settled):
    # the last two 10 us means differ by 1.4 % and 2.7 %
    time = np.linspace(0, 40 * US, 401)
    ivin = 30e-6 * (1 + slope_per_us * time / US)
    if settled:
        expected = 30 * (1 + slope_per_us * 35)
        assert measure.iq(time, ivin, flat(time))["ignd_ua"] == pytest.approx(expected, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="settled"):
            measure.iq(time, ivin, flat(time))


def test_iq_not_settled():
    time = np.linspace(0, 30 * US, 301)
    ivin = 30e-6 * (1 + np.exp(-time / (10 * US)))
    with pytest.raises(MeasureError, match="settled"):
        measure.iq(time, ivin, flat(time))


def test_iq_short_record():
    time = np.linspace(0, 15 * US, 151)
    with pytest.raises(MeasureError, match="long"):
        measure.iq(time, np.full_like(time, 30e-6), flat(time))


def test_iq_ripple_of_sine():
    # 150 kHz, 0.3 mV amplitude: 1.5 periods in the last 10 us
    time = np.linspace(0, 40 * US, 4001)
    vout = 1.2 + 0.3e-3 * np.sin(2 * np.pi * 150e3 * time)
    values = measure.iq(time, np.full_like(time, 30e-6), vout)
    assert values["ripple_mv"] == pytest.approx(0.6, abs=1e-3)
    assert values["ignd_ua"] == pytest.approx(30.0, abs=1e-6)


def test_iq_ripple_before_window():
    # 5 mV of ringing that stops at 28 us, before the last 10 us
    time = np.linspace(0, 40 * US, 4001)
    ringing = 5e-3 * np.sin(2 * np.pi * 150e3 * time)
    vout = 1.2 + np.where(time < 28 * US, ringing, 0.0)
    assert np.ptp(vout) > 9e-3
    ripple = measure.iq(time, np.full_like(time, 30e-6), vout)["ripple_mv"]
    assert ripple == pytest.approx(0.0, abs=1e-9)


def test_iq_ripple_window_edge():
    # 2 mV at 29.9 us falls to 1.2 V at 30.1 us; the window from 30 us sees 1 mV of it
    time = np.linspace(0, 40 * US, 401)
    vout = np.interp(time, [0, 29.9 * US, 30.1 * US, 40 * US], [1.202, 1.202, 1.2, 1.2])
    ripple = measure.iq(time, np.full_like(time, 30e-6), vout)["ripple_mv"]
    assert ripple == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("peak_us, dip_us", [(32, 36), (36, 32)])
def test_iq_ripple_peak_and_dip(peak_us, dip_us):
    time = np.linspace(0, 40 * US, 4001)
    vout = np.full_like(time, 1.2)
    vout[np.argmin(np.abs(time - peak_us * US))] += 0.5e-3
    vout[np.argmin(np.abs(time - dip_us * US))] -= 0.2e-3
    ripple = measure.iq(time, np.full_like(time, 30e-6), vout)["ripple_mv"]
    assert ripple == pytest.approx(0.7, abs=1e-9)


def flat(time):
    return np.full_like(time, 1.2)


# START-UP

BAND_HIGH = 1.2 * 1.02
BAND_LOW = 1.2 * 0.98


def startup_record(vout_knots):
    time = np.linspace(0, 100 * US, 10001)
    vin = np.interp(time, [0, 20 * US, 100 * US], [0, 1.8, 1.8])
    knots_t, knots_v = zip(*vout_knots)
    return time, vin, np.interp(time, [k * US for k in knots_t], knots_v)


RAMP_END_US = 20 * (1.8 - 1e-3) / 1.8


def test_startup_overshoot_reenters_from_above():
    knots = [(0, 0), (15, 1.2), (22, 1.2), (25, 1.26), (28, 1.2), (100, 1.2)]
    time, vin, vout = startup_record(knots)
    values = measure.startup(time, vin, vout)
    entry = 25 + 3 * (1.26 - BAND_HIGH) / 0.06
    assert values["t_reg_us"] == pytest.approx(entry - RAMP_END_US, abs=1e-6)
    assert values["vout_peak"] == pytest.approx(1.26, abs=1e-9)


def test_startup_dip_reenters_from_below():
    knots = [(0, 0), (15, 1.2), (36, 1.2), (40, 1.15), (44, 1.2), (100, 1.2)]
    time, vin, vout = startup_record(knots)
    entry = 40 + 4 * (BAND_LOW - 1.15) / 0.05
    values = measure.startup(time, vin, vout)
    assert values["t_reg_us"] == pytest.approx(entry - RAMP_END_US, abs=1e-6)


def test_startup_settles_before_ramp_ends():
    time = np.linspace(0, 100 * US, 10001)
    vin = np.interp(time, [0, 80 * US, 100 * US], [0, 1.8, 1.8])
    vout = np.interp(time, [0, 50 * US, 100 * US], [0, 1.2, 1.2])
    values = measure.startup(time, vin, vout)
    assert values["t_reg_us"] == 0.0
    assert values["vout_peak"] == pytest.approx(1.2)


def test_startup_out_of_band_at_end():
    time, vin, vout = startup_record([(0, 0), (30, 1.2), (100, 1.1)])
    with pytest.raises(MeasureError, match="outside"):
        measure.startup(time, vin, vout)


def test_core_start():
    time = np.linspace(0, 40 * US, 4001)
    vin = np.interp(time, [0, 10 * US, 40 * US], [0, 1.8, 1.8])
    icore = np.interp(time, [0, 30 * US, 40 * US], [0, 4e-6, 6e-6])
    assert measure.core_start(time, vin, icore)["icore_ua"] == pytest.approx(5.0, abs=1e-6)


def test_core_start_window_before_ramp_end():
    time = np.linspace(0, 15 * US, 1501)
    vin = np.interp(time, [0, 10 * US, 15 * US], [0, 1.8, 1.8])
    with pytest.raises(MeasureError, match="ramp"):
        measure.core_start(time, vin, np.full_like(time, 4e-6))


# BROWN-OUT


def brownout_record(dip=1.0, back_us=60.0, settle_us=30.0, peak=1.25, trough=0.9):
    """Input 3.3 V, dip for 20 us from 10 us, back at back_us. vout sags to
    trough in the dip, rises to peak 5 us after the return and settles into
    1.200 V settle_us after the return."""
    time = np.linspace(0, 200 * US, 20001)
    vin = np.interp(time, np.array([0, 10, 11, back_us - 1, back_us, 200]) * US,
                    [3.3, 3.3, dip, dip, 3.3, 3.3])
    knots = [(0, 1.2), (11, 1.2), (15, trough), (back_us, trough), (back_us + 5, peak),
             (back_us + settle_us - 1, 1.23), (back_us + settle_us, 1.2), (200, 1.2)]
    vout = np.interp(time, [k * US for k, _ in knots], [v for _, v in knots])
    return time, vin, vout


@pytest.mark.parametrize("settle_us, peak", [(30.0, 1.25), (70.0, 1.4)])
def test_brownout_known_answer(settle_us, peak):
    time, vin, vout = brownout_record(settle_us=settle_us, peak=peak)
    values = measure.brownout(time, vin, vout)
    # 1.224 V (the 2 % edge) is crossed a fifth of the way down the last 1 us slope
    assert values["t_reg_us"] == pytest.approx(settle_us - 1 + 0.2, abs=0.02)
    assert values["vout_peak"] == pytest.approx(peak, abs=1e-3)


def test_brownout_settled_before_return():
    time, vin, vout = brownout_record(trough=1.19, peak=1.21, settle_us=3.0)
    vout = np.minimum(vout, 1.21)
    values = measure.brownout(time, vin, vout)
    assert values["t_reg_us"] == 0.0
    assert values["vout_peak"] == pytest.approx(1.21, abs=1e-3)


def test_brownout_without_dip():
    time = np.linspace(0, 100 * US, 1001)
    with pytest.raises(MeasureError, match="dips only"):
        measure.brownout(time, np.full_like(time, 3.3), np.full_like(time, 1.2))


def test_brownout_never_returns():
    time, vin, vout = brownout_record()
    vin[time > 40 * US] = np.minimum(vin[time > 40 * US], 3.0)
    with pytest.raises(MeasureError, match="never returns"):
        measure.brownout(time, vin, vout)


def test_brownout_out_of_regulation_at_end():
    time, vin, vout = brownout_record()
    vout[-50:] = 1.3
    with pytest.raises(MeasureError, match="outside"):
        measure.brownout(time, vin, vout)


# LINE STEP


def line_record(levels, dips_mv, peak_mv=0.0):
    """Input plateaus of 20 us with 1 us edges from 10 us on. vout sits at
    1.2 V and dips by dips_mv[n] in a triangle that begins 0.3 us into edge n,
    before the input crosses the middle of its swing; peak_mv lifts vout 5 us
    after the first edge."""
    time = np.linspace(0, (10 + 21 * (len(levels) - 1) + 20) * US, 20001)
    knots_t, knots_v, t = [0.0], [levels[0]], 10 * US
    vout = np.full_like(time, 1.2)
    for level, dip in zip(levels[1:], dips_mv):
        knots_t += [t, t + 1 * US]
        knots_v += [knots_v[-1], level]
        vout -= 1e-3 * dip * np.interp(time, [t + 0.2 * US, t + 0.3 * US, t + 0.4 * US], [0, 1, 0])
        t += 21 * US
    knots_t.append(time[-1])
    knots_v.append(levels[-1])
    vin = np.interp(time, knots_t, knots_v)
    vout += 1e-3 * peak_mv * np.interp(time, [14 * US, 15 * US, 16 * US], [0, 1, 0])
    return time, vin, vout


@pytest.mark.parametrize(
    "levels, dips, fall_dip, rise_dip",
    [
        ((1.6, 3.3, 1.6, 3.3), (30, 60, 45), 1.14, 1.155),
        ((1.6, 3.3, 1.6, 3.3), (60, 30, 45), 1.17, 1.14),
        ((3.3, 1.6, 3.3), (40, 20), 1.16, 1.18),
    ],
)
def test_line_step_edges(levels, dips, fall_dip, rise_dip):
    time, vin, vout = line_record(levels, dips, peak_mv=80)
    values = measure.line_step(time, vin, vout)
    assert values["vout_dip"] == pytest.approx(fall_dip, abs=1e-3)
    assert values["vout_rise_dip"] == pytest.approx(rise_dip, abs=1e-3)
    assert values["vout_peak"] == pytest.approx(1.28, abs=1e-3)


def test_line_step_short_dip_and_slow_fall():
    """A fall with a rise 1 us after it, then a slow fall; each dip belongs to
    the edge it follows, however close the edges are."""
    knots = [(0, 3.3), (20, 3.3), (21, 1.6), (22, 1.6), (23, 3.3), (40, 3.3),
             (74, 1.6), (94, 1.6), (95, 3.3), (120, 3.3)]
    time = np.linspace(0, 120 * US, 24001)
    vin = np.interp(time, [k * US for k, _ in knots], [v for _, v in knots])
    vout = np.full_like(time, 1.2)
    for at_us, depth in ((21.5, 0.05), (23.2, 0.09), (60.0, 0.02), (95.5, 0.07)):
        vout -= depth * np.interp(time, np.array([at_us - 0.1, at_us, at_us + 0.1]) * US, [0, 1, 0])
    values = measure.line_step(time, vin, vout)
    assert values["vout_dip"] == pytest.approx(1.15, abs=1e-3)
    assert values["vout_rise_dip"] == pytest.approx(1.11, abs=1e-3)


def test_line_step_needs_both_edges():
    time, vin, vout = line_record((1.6, 3.3), (30,))
    with pytest.raises(MeasureError, match="both"):
        measure.line_step(time, vin, vout)


def test_line_step_flat_input():
    time = np.linspace(0, 50 * US, 501)
    with pytest.raises(MeasureError, match="never steps"):
        measure.line_step(time, np.full_like(time, 1.8), np.full_like(time, 1.2))


def test_line_step_short_record():
    time = np.linspace(0, 15 * US, 151)
    with pytest.raises(MeasureError, match="long"):
        measure.line_step(time, np.linspace(1.6, 3.3, 151), np.full_like(time, 1.2))


def run_bench(tmp_path, capsys, bench, names, *columns):
    """Write BENCH.dat, run the command line on it and read its figures back."""
    write_dat(tmp_path, bench, names, *columns)
    status = measure.main([bench, "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    lines = [line.split(" = ") for line in captured.out.splitlines()]
    return {name: float(value) for name, value in lines}


def triangle(time, at_us, height, half_us=0.1):
    knots = np.array([at_us - half_us, at_us, at_us + half_us]) * US
    return height * np.interp(time, knots, [0, 1, 0])


def pwl(time, knots):
    return np.interp(time, [t * US for t, _ in knots], [v for _, v in knots])


# OUTPUT SHORT

SHORT_KNOTS = [(0, 0), (10, 0), (10.01, 1), (30, 1), (31, 0), (60, 0)]
SHORT_NAMES = ["time", "vin", "vout", "ivin", "gshort"]


def short_record(peaks_ma=(40, 30), vout_peaks=(1.3, 1.22), gshort_knots=SHORT_KNOTS,
                 dips=(1.19, 1.18), end_us=60):
    """A short from 10 to 30 us, released by 31 us (where np.interp leaves
    gshort a few 1e-15 S above zero, as ngspice can at a breakpoint). ivin
    sits at 25 mA in the short with peaks at 14 and 20 us and a 1 mA sine
    from 24 us; outside the short it spikes to 45 mA at 5 us and 50 mA at
    31.5 us. vout collapses in the short and is back at 1.2 V by 30.9 us. It
    peaks at 33 and 45 us and dips to dips at 40 and 47 us, 9 and 16 us after
    the release ends; a 1.35 V spike at 5 us comes before the short and a
    dip to 1.177 V at 55 us, 24 us after the release, comes after the window.
    The default dips stay within 2 % of 1.200 V."""
    time = np.linspace(0, end_us * US, 100 * end_us + 1)
    gshort = pwl(time, gshort_knots)
    ivin = 1e-3 * pwl(time, [(0, 10), (10, 10), (10.5, 25), (30, 25), (31, 10), (60, 10)])
    ivin += 1e-3 * (triangle(time, 5, 35) + triangle(time, 31.5, 35))
    ivin += 1e-3 * (triangle(time, 14, peaks_ma[0] - 25) + triangle(time, 20, peaks_ma[1] - 25))
    ringing = (time > 24 * US) & (time < 30 * US)
    ivin += 1e-3 * np.where(ringing, np.sin(2 * np.pi * (time - 24 * US) / US), 0.0)
    first, second = vout_peaks
    vout = pwl(time, [(0, 1.2), (10, 1.2), (10.5, 0.05), (30, 0.05), (30.9, 1.2), (33, first),
                      (37, 1.2), (44, 1.2), (45, second), (46, 1.2), (60, 1.2)])
    vout += triangle(time, 5, 0.15)
    vout -= triangle(time, 40, 1.2 - dips[0]) + triangle(time, 47, 1.2 - dips[1])
    vout -= triangle(time, 55, 0.023)
    return time, np.full_like(time, 1.8), vout, ivin, gshort


@pytest.mark.parametrize(
    "peaks, vout_peaks, entry_us",
    [((40, 30), (1.3, 1.25), 45 + 0.026 / 0.05), ((30, 40), (1.25, 1.3), 45 + 0.076 / 0.1)],
)
def test_short(peaks, vout_peaks, entry_us):
    time, _, vout, ivin, gshort = short_record(peaks, vout_peaks)
    values = measure.short(time, vout, ivin, gshort)
    # the ripple's sine spans whole periods over the last 5 us, so the mean is the 25 mA plateau
    assert values["ilimit_ma"] == pytest.approx(25.0, abs=1e-3)
    assert values["ipeak_ma"] == pytest.approx(40.0, abs=1e-6)
    assert values["ilimit_ripple_ma"] == pytest.approx(2.0, abs=1e-3)
    assert values["vout_peak"] == pytest.approx(1.3, abs=1e-6)
    # vout last enters 1.224 V on the way down from the 45 us peak; the release ends at 31 us
    assert values["t_reg_us"] == pytest.approx(entry_us - 31, abs=1e-3)


def test_short_command_line(tmp_path, capsys):
    values = run_bench(tmp_path, capsys, "short", SHORT_NAMES, *short_record())
    # 1.224 V is crossed at 36.04 us, down from 1.3 V at 33 us to 1.2 V at 37 us
    expected = {"ilimit_ma": 25.0, "ipeak_ma": 40.0, "ilimit_ripple_ma": 2.0, "vout_peak": 1.3,
                "vout_dip": 1.18, "t_reg_us": 5.04}
    assert values == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("dips, lowest", [((1.19, 1.18), 1.18), ((1.18, 1.19), 1.18), ((1.05, 1.1), 1.05)])
def test_short_release_dip(dips, lowest):
    # The collapse before 30.9 us lies before the release ends at 31 us, the
    # 1.177 V dip at 55 us lies past 20 us after it, and the one at 47 us
    # past 10 us after it.
    time, _, vout, ivin, gshort = short_record(dips=dips)
    assert measure.short(time, vout, ivin, gshort)["vout_dip"] == pytest.approx(lowest, abs=1e-6)


def test_short_release_dip_window_edges():
    # No dip inside the window: the lowest output is 1.2 V, where the release
    # ends (1.2 V from 30.9 us) and 20 us later.
    time, _, vout, ivin, gshort = short_record(dips=(1.2, 1.2))
    assert measure.short(time, vout, ivin, gshort)["vout_dip"] == pytest.approx(1.2, abs=1e-6)


def test_short_record_too_short_after_release():
    time, _, vout, ivin, gshort = short_record(end_us=50)
    with pytest.raises(MeasureError, match="20 us needed"):
        measure.short(time, vout, ivin, gshort)


def test_short_command_line_missing_vout(tmp_path, capsys):
    time, vin, _, ivin, gshort = short_record()
    write_dat(tmp_path, "short", ["time", "vin", "ivin", "gshort"], time, vin, ivin, gshort)
    assert measure.main(["short", "--dir", str(tmp_path)]) == 1
    assert "missing column vout" in capsys.readouterr().err


def test_short_command_line_garbled(tmp_path, capsys):
    path = write_dat(tmp_path, "short", SHORT_NAMES, *short_record())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["short", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_regulated_throughout():
    time, _, _, ivin, gshort = short_record()
    assert measure.short(time, np.full_like(time, 1.2), ivin, gshort)["t_reg_us"] == 0.0


@pytest.mark.parametrize(
    "knots, message",
    [
        ([(0, 0), (60, 0.4)], "no short"),
        ([(0, 0), (10, 0), (10.01, 0.99), (30, 0.99), (31, 0), (60, 0)], "no plateau"),
        ([(0, 0), (10, 0), (10.01, 1), (14, 1), (15, 0), (60, 0)], "no plateau"),
        ([(0, 0), (10, 0), (10.01, 1), (60, 1)], "no release"),
        ([(0, 0), (10, 0), (10.01, 1), (30, 1), (31, 0.01), (60, 0.01)], "never returns"),
    ],
)
def test_short_bad_gshort(knots, message):
    time, _, vout, ivin, gshort = short_record(gshort_knots=knots)
    with pytest.raises(MeasureError, match=message):
        measure.short(time, vout, ivin, gshort)


def test_short_negative_current():
    time, _, vout, ivin, gshort = short_record()
    with pytest.raises(MeasureError, match="sign"):
        measure.short(time, vout, -ivin, gshort)


# CURRENT LIMIT

LIMIT_NAMES = ["time", "iload", "vout"]


def limit_record(vout_level=1.19, ramp_us=20, slope_ma_us=0.2):
    """iload at 10 mA until ramp_us, then up by slope_ma_us mA a us. vout sits at
    1.25 V until 10 us, then at vout_level until iload reaches 20 mA, and
    falls 0.1 V/mA beyond; samples every 1 us."""
    time = np.linspace(0, 120 * US, 121)
    iload = 1e-3 * pwl(time, [(0, 10), (ramp_us, 10), (120, 10 + slope_ma_us * (120 - ramp_us))])
    vout = np.interp(iload, [0, 20e-3, 40e-3], [vout_level, vout_level, vout_level - 2.0])
    vout[time < 10 * US] = 1.25
    return time, iload, vout


@pytest.mark.parametrize("vout_level", [1.19, 1.21])
def test_limit(vout_level):
    # 2 % of the level before the ramp, at 0.1 V/mA, beyond 20 mA
    values = measure.limit(*limit_record(vout_level))
    assert values["iout_limit_ma"] == pytest.approx(20 + 0.2 * vout_level, abs=1e-6)


def test_limit_command_line(tmp_path, capsys):
    values = run_bench(tmp_path, capsys, "limit", LIMIT_NAMES, *limit_record())
    assert values == pytest.approx({"iout_limit_ma": 20.238}, abs=1e-4)


@pytest.mark.parametrize(
    "ramp_us, slope, message",
    [
        (20, 0.0, "never ramps"),
        (20, -0.05, "never ramps"),
        (1, 0.2, "2 us"),
        (20, 0.05, "never falls"),
    ],
)
def test_limit_fails(ramp_us, slope, message):
    with pytest.raises(MeasureError, match=message):
        measure.limit(*limit_record(ramp_us=ramp_us, slope_ma_us=slope))


# INPUT GLITCH

GLITCH_NAMES = ["time", "vin", "vout"]


def glitch_record(dips=(1.10, 1.15), peaks=(1.25, 1.3), vin_low=1.3):
    """vin dips from 1.6 V from 10 us, down by 10.5 us and back from 12.5 to
    13 us. vout dips at 10.2 us, before vin crosses the middle of its swing,
    and at 13.5 us, and peaks at 11.5 and 14 us; a start-up swing at 2 us
    comes before the dip."""
    time = np.linspace(0, 40 * US, 4001)
    vin = pwl(time, [(0, 1.6), (10, 1.6), (10.5, vin_low), (12.5, vin_low), (13, 1.6), (40, 1.6)])
    vout = np.full_like(time, 1.2) - triangle(time, 2, 0.3) + triangle(time, 3, 0.3)
    vout -= triangle(time, 10.2, 1.2 - dips[0]) + triangle(time, 13.5, 1.2 - dips[1])
    vout += triangle(time, 11.5, peaks[0] - 1.2) + triangle(time, 14, peaks[1] - 1.2)
    return time, vin, vout


@pytest.mark.parametrize("dips, peaks", [((1.10, 1.15), (1.3, 1.25)), ((1.15, 1.10), (1.25, 1.3))])
def test_glitch(dips, peaks):
    values = measure.glitch(*glitch_record(dips, peaks))
    assert values == pytest.approx({"vout_dip": 1.10, "vout_peak": 1.3}, abs=1e-9)


def test_glitch_command_line(tmp_path, capsys):
    values = run_bench(tmp_path, capsys, "glitch", GLITCH_NAMES, *glitch_record())
    assert values == pytest.approx({"vout_dip": 1.10, "vout_peak": 1.3}, abs=1e-6)


@pytest.mark.parametrize("vin_low", [1.6, 1.55, 1.9])
def test_glitch_needs_dip(vin_low):
    with pytest.raises(MeasureError, match="dips only"):
        measure.glitch(*glitch_record(vin_low=vin_low))


# RE-ARM

REARM_NAMES = ["time", "vin", "vout"]


def rearm_record(end=1.2, top=1.2):
    """vin ramps from 1 V by 5 mV/us with 20 mV of ripple. vout swings to 1.1 V
    and back to 0.5 V first, reaches 1.176 V at 59.849 us and sits at top from
    60.05 us, but for falls to 0.5 V, 0.95 V and 1.05 V; it ends at end."""
    time = np.linspace(0, 200 * US, 2001)
    vin = 1.0 + 0.005 * time / US + 0.02 * np.sin(2 * np.pi * time / (10 * US))
    knots = [(0, 0), (30, 1.1), (40, 0.5), (50, 0), (60.05, top), (70, top), (80, 0.5), (90, top),
             (110, 0.95), (120, top), (140, 1.05), (150, top), (190, top), (200, end)]
    return time, vin, pwl(time, knots)


@pytest.mark.parametrize("end, restarts", [(1.2, 2), (0.3, 3)])
def test_rearm(end, restarts):
    time, vin, vout = rearm_record(end)
    values = measure.rearm(time, vin, vout)
    assert values["restarts"] == restarts
    assert values["vin_start"] == pytest.approx(np.interp(59.849 * US, time, vin), abs=1e-9)
    assert values["vin_start"] == pytest.approx(1.299, abs=0.03)


def test_rearm_command_line(tmp_path, capsys):
    values = run_bench(tmp_path, capsys, "rearm", REARM_NAMES, *rearm_record())
    assert list(values) == ["restarts", "vin_start"]
    assert values["restarts"] == 2


def test_rearm_never_regulates():
    with pytest.raises(MeasureError, match="never reaches"):
        measure.rearm(*rearm_record(end=1.17, top=1.17))


# LOAD EDGES

LOAD_EDGE_NAMES = ["time", "vout", "iload"]


def load_edge_record(edge_us=0.1, peaks=(1.25, 1.28), dips=(1.1, 1.15), levels_ma=(10, 0.2, 10)):
    """Load plateaus of 12, 12 and 16 us with edges of edge_us from 12 and 24 us.
    vout peaks 50 ns into the falling edge and at 20 us, and dips 50 ns into
    the rising edge and at 32 us. Outside their spans it peaks at 5 us, dips at
    16 us and peaks at 36 us."""
    time = np.linspace(0, 40 * US, 4001)
    first, low, last = levels_ma
    knots = [(0, first), (12, first), (12 + edge_us, low), (24, low), (24 + edge_us, last)]
    iload = 1e-3 * pwl(time, knots + [(40, last)])
    vout = np.full_like(time, 1.2) + triangle(time, 5, 0.15) - triangle(time, 16, 0.2)
    vout += triangle(time, 36, 0.2)
    vout += triangle(time, 12.05, peaks[0] - 1.2, 0.03) + triangle(time, 20, peaks[1] - 1.2)
    vout -= triangle(time, 24.05, 1.2 - dips[0], 0.03) + triangle(time, 32, 1.2 - dips[1])
    return time, vout, iload


@pytest.mark.parametrize(
    "edge_us, peaks, dips",
    [(0.1, (1.28, 1.25), (1.1, 1.15)), (1.0, (1.25, 1.28), (1.15, 1.1))],
)
def test_load_edge(edge_us, peaks, dips):
    values = measure.load_edge(*load_edge_record(edge_us, peaks, dips))
    assert values == pytest.approx({"vout_peak": 1.28, "vout_dip": 1.1}, abs=1e-9)


def test_load_edge_command_line(tmp_path, capsys):
    values = run_bench(tmp_path, capsys, "load_edge", LOAD_EDGE_NAMES, *load_edge_record())
    assert values == pytest.approx({"vout_peak": 1.28, "vout_dip": 1.1}, abs=1e-6)


@pytest.mark.parametrize("levels", [(0.2, 10, 0.2), (10, 10, 10), (10, 0.2, 0.2)])
def test_load_edge_needs_fall_then_rise(levels):
    with pytest.raises(MeasureError, match="fall then rise"):
        measure.load_edge(*load_edge_record(levels_ma=levels))


# NEW BENCHES: A MISSING COLUMN


@pytest.mark.parametrize(
    "bench, names, missing",
    [
        ("short", ["time", "vin", "vout", "ivin", "ishort"], "gshort"),
        ("limit", ["time", "i_load", "vout"], "iload"),
        ("glitch", ["time", "v_in", "vout"], "vin"),
        ("rearm", ["time", "vin", "v_out"], "vout"),
        ("load_edge", ["time", "vout", "iout"], "iload"),
    ],
)
def test_new_bench_missing_column(tmp_path, capsys, bench, names, missing):
    time = np.linspace(0, 40 * US, 401)
    write_dat(tmp_path, bench, names, time, *[np.full_like(time, 1.2)] * (len(names) - 1))
    assert measure.main([bench, "--dir", str(tmp_path)]) == 1
    assert f"missing column {missing} " in capsys.readouterr().err


# COMMAND LINE


IQ_NAMES = ["time", "ivin", "vout"]


def iq_columns():
    time = np.linspace(0, 40 * US, 401)
    return time, np.full_like(time, 25e-6), np.full_like(time, 1.2)


def test_main_prints_figures(tmp_path, capsys):
    write_dat(tmp_path, "iq", IQ_NAMES, *iq_columns())
    assert measure.main(["iq", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["ignd_ua = 25", "ripple_mv = 0"]


def test_main_missing_file(tmp_path, capsys):
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    error = capsys.readouterr().err
    assert "no such file" in error and error.count("\n") == 1


def test_main_missing_column(tmp_path, capsys):
    write_dat(tmp_path, "iq", ["time", "iin", "vout"], *iq_columns())
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "missing column ivin" in capsys.readouterr().err


def test_main_missing_vout(tmp_path, capsys):
    time, ivin, _ = iq_columns()
    write_dat(tmp_path, "iq", ["time", "ivin"], time, ivin)
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    error = capsys.readouterr()
    assert "missing column vout" in error.err and error.out == ""


def test_main_garbled_line(tmp_path, capsys):
    path = write_dat(tmp_path, "iq", IQ_NAMES, *iq_columns())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-05", "e-O5")
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "iq.dat:201: not a number" in capsys.readouterr().err


def test_main_short_line(tmp_path, capsys):
    path = write_dat(tmp_path, "iq", IQ_NAMES, *iq_columns())
    path.write_text(path.read_text() + "4.1e-05\n")
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "1 values under 3 names" in capsys.readouterr().err


def test_main_nan(tmp_path, capsys):
    time, ivin, vout = iq_columns()
    ivin[300] = np.nan
    write_dat(tmp_path, "iq", IQ_NAMES, time, ivin, vout)
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "not finite" in capsys.readouterr().err


def test_main_too_few_rows(tmp_path, capsys):
    time, ivin, vout = iq_columns()
    write_dat(tmp_path, "iq", IQ_NAMES, time[:5], ivin[:5], vout[:5])
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "5 rows" in capsys.readouterr().err


def test_main_time_not_increasing(tmp_path, capsys):
    time, ivin, vout = iq_columns()
    time[100] = time[99]
    write_dat(tmp_path, "iq", IQ_NAMES, time, ivin, vout)
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "time is not increasing" in capsys.readouterr().err


def test_main_no_header(tmp_path, capsys):
    path = write_dat(tmp_path, "iq", IQ_NAMES, *iq_columns())
    path.write_text(path.read_text().split("\n", 1)[1])
    assert measure.main(["iq", "--dir", str(tmp_path)]) != 0
    assert "no header" in capsys.readouterr().err


def test_main_needs_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["iq"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def run_module(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "rolvo.measure", bench]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def test_module_reads_signoff_dir(tmp_path):
    write_dat(tmp_path, "iq", IQ_NAMES, *iq_columns())
    result = run_module("iq", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ignd_ua = 25\nripple_mv = 0\n"


def test_module_fails_on_missing_file(tmp_path):
    result = run_module("loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop.dat: no such file" in result.stderr

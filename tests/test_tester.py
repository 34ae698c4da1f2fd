import math

import pytest

from rolvo import tester
from rolvo.tester import STEP, TARGET

Refused = tester.TesterError

R0 = tester.REPLICA_NOMINAL


def linear_die(crossing: float):
    """VOUT(code) rising one step a code and crossing 1.200 V at a given code."""
    calls = []

    def measure(code: int) -> float:
        calls.append(code)
        return TARGET + (code - crossing) * STEP

    return measure, calls


# VT SEARCH


@pytest.mark.parametrize(
    "crossing, code",
    [(7.2, 7), (7.8, 8), (0.2, 0), (0.8, 1), (14.2, 14), (14.8, 15), (3.5001, 4)],
)
def test_search_keeps_the_nearest_code(crossing, code):
    measure, calls = linear_die(crossing)
    trim = tester.search_vt(measure)
    assert trim.code == code
    assert abs(trim.residual) <= STEP / 2 + 1e-12
    assert trim.residual == pytest.approx((code - crossing) * STEP)
    assert not trim.flagged
    assert len(calls) == len(set(calls)) <= 6


def test_search_reads_both_codes_beside_the_crossing():
    measure, calls = linear_die(7.2)
    trim = tester.search_vt(measure)
    assert {7, 8} <= set(trim.readings)
    assert set(calls) == set(trim.readings)


@pytest.mark.parametrize("crossing, code", [(-1.5, 0), (16.4, 15)])
def test_search_flags_a_die_beyond_the_range(crossing, code):
    measure, _ = linear_die(crossing)
    trim = tester.search_vt(measure)
    assert trim.code == code
    assert trim.flagged
    assert abs(trim.residual) == pytest.approx(abs(code - crossing) * STEP)


@pytest.mark.parametrize("crossing, code", [(-0.3, 0), (15.3, 15)])
def test_search_keeps_an_end_code_within_half_a_step(crossing, code):
    measure, _ = linear_die(crossing)
    trim = tester.search_vt(measure)
    assert trim.code == code
    assert not trim.flagged


def test_search_on_a_falling_table_does_not_pass_silently():
    # A swapped sign in the divider decode makes VOUT fall with the code; the
    # search then ends at an end code, flagged.
    trim = tester.search_vt(lambda code: TARGET - (code - 7.5) * STEP)
    assert trim.flagged


@pytest.mark.parametrize("bad", [None, "1.2V", math.nan, math.inf, True, ""])
def test_search_refuses_a_garbled_or_missing_reading(bad):
    def measure(code: int):
        return bad if code == 8 else TARGET

    with pytest.raises(Refused, match="VT 8"):
        tester.search_vt(measure)


# RZ TABLE


def test_rz_table_is_its_derivation():
    assert tester.RZ_BOUNDS == pytest.approx(tester.rz_bounds(), abs=0.06)
    assert list(tester.RZ_BOUNDS) == sorted(tester.RZ_BOUNDS, reverse=True)


@pytest.mark.parametrize("spread, code", [(0.8, 7), (0.9, 5), (1.0, 3), (1.1, 2), (1.2, 0), (1.23, 0)])
def test_rz_code_at_the_rppd_spread(spread, code):
    assert tester.rz_code(spread * R0) == code


def test_rz_holds_its_nominal_over_the_rppd_spread():
    worst = 0.0
    for step in range(81):
        spread = 0.8 + step * 0.005
        code = tester.rz_code(spread * R0)
        rz = (tester.RZ_FIXED + code) * spread / tester.RZ_REPLICA_UNITS
        worst = max(worst, abs(rz - 1))
    assert 0.02 < worst < 0.04  # half a step of about 6 %


def test_rz_code_falls_as_the_replica_rises():
    codes = [tester.rz_code(R0 * (0.7 + step * 0.01)) for step in range(60)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] == 7 and codes[-1] == 0


@pytest.mark.parametrize("bad", [None, "3.7k", math.nan, -3700.0, 0.0])
def test_rz_code_refuses_a_garbled_reading(bad):
    with pytest.raises(Refused, match="replica"):
        tester.rz_code(bad)


def test_replica_reading():
    assert tester.replica_ohm(0.37021) == pytest.approx(3702.1)
    with pytest.raises(Refused):
        tester.replica_ohm("0.37 V")


# RUN OUTPUT


LOG = """Circuit: rolvo at the tester
vout = 1.20119
fb = 1.00021
rrep = 0.3729
Note: Simulation executed from .control section
"""


def test_echoed_reads_one_value():
    assert tester.echoed(LOG, "vout") == [1.20119]
    assert tester.echoed(LOG, "rrep") == [0.3729]


def test_echoed_refuses_missing_repeated_or_garbled_values():
    with pytest.raises(Refused, match="vref 0 times"):
        tester.echoed(LOG, "vref")
    with pytest.raises(Refused, match="2 times"):
        tester.echoed(LOG + "vout = 1.2\n", "vout")
    with pytest.raises(Refused, match="not a number"):
        tester.echoed("vout = 1.2x\n", "vout")


def test_supply_points_pick_the_checked_supplies():
    vin = [1.8, 1.7, 1.6, 1.8, 1.9, 2.5, 3.3]
    vout = [1.2001, 1.1999, 1.1990, 1.2001, 1.2002, 1.2006, 1.2011]
    points = tester.supply_points(vin, vout, "27 C")
    assert points == {1.6: 1.1990, 1.8: 1.2001, 2.5: 1.2006, 3.3: 1.2011}


def test_supply_points_refuse_a_missing_supply_or_a_collapsed_die():
    with pytest.raises(Refused, match="VIN 2.5"):
        tester.supply_points([1.6, 1.8, 3.3], [1.2, 1.2, 1.2], "27 C")
    with pytest.raises(Refused, match="not regulating"):
        tester.supply_points([1.6, 1.8, 2.5, 3.3], [1.2, 1.2, 0.0001, 1.2], "27 C")
    with pytest.raises(Refused, match="supplies against"):
        tester.supply_points([1.6, 1.8, 2.5, 3.3], [1.2, 1.2, 1.2], "27 C")


def test_span_in_both_orders():
    assert tester.span([1.1990, 1.2011, 1.2001]) == (1.1990, 1.2011)
    assert tester.span([1.2011, 1.2001, 1.1990]) == (1.1990, 1.2011)
    with pytest.raises(Refused):
        tester.span([])


def test_with_temp_replaces_the_one_temperature():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=1.6\n"
    assert tester.with_temp(header, 27.0) == ".lib models mos_ss\n.temp 27\n.param vdd=1.6\n"
    with pytest.raises(Refused, match="0 .temp"):
        tester.with_temp(".lib models mos_ss\n", 27.0)
    with pytest.raises(Refused, match="2 .temp"):
        tester.with_temp(".temp 27\n.temp 105\n", 27.0)


# POWER-UP


def fake_die(tmp_path, failures, dc_start=None):
    """A die whose runs are recorded; the DC start is refused unless dc_start
    gives the log it prints, and each power-up raises the next of failures."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rolvo_core vin vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n")
    die = tester.Die(tmp_path / "run", header, netlist)
    calls = []

    def run(name, control, temp, params):
        calls.append(control)
        if failures:
            raise RuntimeError(failures.pop(0))
        (die.folder / "settled.ic").write_text(".ic v(vout) = 1.2011\n")
        return "vout = 1.2011\n"

    def simulate(name, control, temp, params, dcstart=0):
        calls.append((name, dcstart))
        (die.folder / "settled.ic").write_text(".ic v(vout) = 1.2003\n")
        return dc_start or "dcop = 2e-05\nvin = 1.8\nvout = 0.0\ngate = 1.8\nnbias = 0.05\n"

    die.run = run
    die.simulate = simulate
    return die, calls


def test_power_up_from_a_dc_start_in_regulation(tmp_path):
    log = "dcop = 0.999\nvin = 1.8\nvout = 1.2003\ngate = 1.16\nnbias = 0.59\n"
    die, calls = fake_die(tmp_path, [], dc_start=log)
    die.power_up(8, 3, 27.0, 1.8)
    assert calls == [("start_27", 1)]
    assert ".nodeset v(vout)=1.2003" in die.nodesets[27.0]


def test_power_up_after_a_refused_dc_start(tmp_path, capsys):
    die, calls = fake_die(tmp_path, [])
    die.power_up(8, 3, 27.0, 1.8)
    assert calls == [("start_27", 1), tester.SETTLE]
    assert ".nodeset v(vout)=1.2011" in die.nodesets[27.0]
    assert "transient operating point at 27 C, so the die powers up" in capsys.readouterr().err


def test_power_up_runs_a_stopped_transient_again_with_finer_steps(tmp_path):
    die, calls = fake_die(tmp_path, ["ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 5.1e-05"])
    die.power_up(8, 3, -40.0, 1.8)
    assert calls == [("start_-40", 1), tester.SETTLE, tester.SETTLE_FINE]
    assert "tran 50n 120u 0 100n" in tester.SETTLE_FINE
    assert ".nodeset v(vout)=1.2011" in die.nodesets[-40.0]


def test_power_up_fails_on_any_other_error_or_a_second_stop(tmp_path):
    die, calls = fake_die(tmp_path, ["ngspice failed: singular matrix"])
    with pytest.raises(RuntimeError, match="singular"):
        die.power_up(8, 3, -40.0, 1.8)
    assert calls == [("start_-40", 1), tester.SETTLE]

    stop = "ngspice failed: Timestep too small"
    die, calls = fake_die(tmp_path / "again", [stop, stop])
    with pytest.raises(RuntimeError, match="Timestep too small"):
        die.power_up(8, 3, -40.0, 1.8)
    assert len(calls) == 3


# CHECK OVER TEMPERATURE AND SUPPLY


@pytest.mark.parametrize("temp", [-40.0, 105.0])
def test_temperature_sweep_ends_on_the_check_temperature(temp):
    words = tester.temperature_sweep(temp, "reached.ic").split()
    assert words[:2] == ["dc", "temp"]
    start, stop, step = (float(word) for word in words[2:5])
    assert (start, stop) == (tester.TRIM_TEMP, temp)
    assert abs(step) == tester.TEMP_STEP
    steps = (stop - start) / step
    assert steps == round(steps) > 0
    assert words[5:] == ["wrnodev", "reached.ic"]


def checking_die(tmp_path, write_reached=True, refuse=()):
    die, _ = fake_die(tmp_path, [])
    die.nodesets[tester.TRIM_TEMP] = "\n.nodeset v(vout)=1.2\n"
    calls = []

    def run(name, control, temp, params):
        calls.append((name, control, temp))
        if control == tester.SETTLE:
            (die.folder / "settled.ic").write_text(".ic v(vout) = 1.2011\n")
            return "vout = 1.2011\n"
        for part, supplies in (("down", [1.8 - 0.02 * step for step in range(11)]),
                               ("up", [1.8 + 0.1 * step for step in range(16)])):
            lines = ["v-sweep vout"] + [f"{supply:.10e} {1.2 + 0.001 * (temp / 100):.10e}" for supply in supplies]
            (die.folder / f"{name}_{part}.dat").write_text("\n".join(lines) + "\n")
        if write_reached:
            for other in (-40, 105):
                if f"wrnodev reached_{other}.ic" in control:
                    (die.folder / f"reached_{other}.ic").write_text(f".ic v(vout) = {1.2 + other * 1e-5:g}\n")
        if any(word in control for word in refuse):
            raise tester.acbench.BenchError(f"{name}: the operating point did not converge from the settled nodesets")
        return ""

    die.run = run
    return die, calls


def test_check_reaches_the_other_temperatures_from_the_run_at_27c(tmp_path):
    die, calls = checking_die(tmp_path)
    found = die.check(7, 3)
    assert [(name, temp) for name, _, temp in calls] == [("check_27", 27.0), ("check_-40", -40.0), ("check_105", 105.0)]
    first = calls[0][1]
    assert tester.temperature_sweep(-40.0, "reached_-40.ic") in first
    assert tester.temperature_sweep(105.0, "reached_105.ic") in first
    assert first.index("dc Vin") < first.index("dc temp") < first.index(".endc")
    assert "dc temp" not in calls[1][1] + calls[2][1]
    assert ".nodeset v(vout)=1.1996" in die.nodesets[-40.0]
    assert ".nodeset v(vout)=1.20105" in die.nodesets[105.0]
    assert sorted(found) == [-40.0, 27.0, 105.0]
    assert all(sorted(points) == list(tester.CHECK_VINS) for points in found.values())


def test_check_fails_when_a_temperature_sweep_wrote_nothing(tmp_path):
    die, calls = checking_die(tmp_path, write_reached=False)
    (die.folder / "reached_-40.ic").write_text(".ic v(vout) = 1.2\n")  # stale, from an earlier run
    with pytest.raises(Refused, match="-40 C wrote no node voltages"):
        die.check(7, 3)
    assert len(calls) == 1


def test_sweep_needs_node_voltages_at_its_temperature(tmp_path):
    die, calls = checking_die(tmp_path)
    with pytest.raises(Refused, match="no node voltages"):
        die.sweep(7, 3, -40.0)
    assert calls == []


def test_check_powers_up_at_each_temperature_when_a_temperature_sweep_needed_stepping(tmp_path, capsys):
    die, calls = checking_die(tmp_path, refuse=("dc temp",))
    found = die.check(7, 3)
    assert [(name, temp) for name, _, temp in calls] == [
        ("check_27", 27.0), ("check_27", 27.0),
        ("settle_-40", -40.0), ("check_-40", -40.0),
        ("settle_105", 105.0), ("check_105", 105.0),
    ]
    assert "dc temp" in calls[0][1] and "dc temp" not in calls[1][1]
    assert ".nodeset v(vout)=1.2011" in die.nodesets[-40.0]
    assert sorted(found) == [-40.0, 27.0, 105.0]
    assert "powered up at each temperature" in capsys.readouterr().err


def test_check_fails_when_a_reached_state_is_refused(tmp_path):
    die, calls = checking_die(tmp_path, refuse=("check_-40_down",))
    with pytest.raises(tester.acbench.BenchError, match="check_-40"):
        die.check(7, 3)
    assert [name for name, _, _ in calls] == ["check_27", "check_-40"]

import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from datfiles import write_dat

from rolvo import measure, model
from rolvo.model import ModelError

CASES = Path(__file__).resolve().parent / "cases" / "model"
FREQUENCY = np.logspace(0, 8, 161)
S = 2j * np.pi * FREQUENCY


def two_stage() -> tuple[dict, float, float]:
    with (CASES / "two_stage.toml").open("rb") as file:
        case = tomllib.load(file)
    return dict(case["params"]), case["vdd"], case["temp"]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory) -> Path:
    missing = [tool for tool in ("openvaf", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH")
    return model.compile_model(tmp_path_factory.mktemp("osdi"))


# CARD


def test_parameters_come_from_the_module():
    names = model.parameter_names()
    assert len(names) == len(set(names))
    assert {"gm1", "cc", "rz", "ispec", "vfloor", "vuvlo", "cload"} <= set(names)
    assert set(names) == set(two_stage()[0])


def test_card_lists_every_parameter():
    params, _, _ = two_stage()
    card = model.model_card(params)
    assert card.startswith(f".model {model.CARD_NAME} {model.MODULE}\n")
    assert "+ cc=1.6e-11\n" in card and "+ rz=4000\n" in card


@pytest.mark.parametrize("name", ["cc", "gm1", "vfloor"])
def test_card_refuses_a_missing_parameter(name):
    params, _, _ = two_stage()
    del params[name]
    with pytest.raises(ModelError, match=f"missing: {name}"):
        model.model_card(params)


@pytest.mark.parametrize("value", [math.nan, math.inf, "16p", None, True])
def test_card_refuses_a_garbled_value(value):
    params, _, _ = two_stage()
    params["cc"] = value
    with pytest.raises(ModelError, match="cc"):
        model.model_card(params)


def test_card_refuses_an_unknown_parameter():
    params, _, _ = two_stage()
    params["ccc"] = 1e-12
    with pytest.raises(ModelError, match="not a model parameter: ccc"):
        model.model_card(params)


def test_simulator_refuses_a_card_without_a_parameter(osdi, tmp_path, monkeypatch):
    # A card written past the Python check must still stop the simulator,
    # since every default of the module lies outside its range.
    params, vdd, temp = two_stage()
    card = model.model_card(params).replace("+ cc=1.6e-11\n", "")
    monkeypatch.setattr(model, "model_card", lambda values: card)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        model.run_model("model_loop", tmp_path, osdi, params, vdd, temp)


def test_header_values():
    assert model.header_values(".lib x mos_tt\n.temp -40\n.param vdd=1.6\n") == (1.6, -40.0)


@pytest.mark.parametrize("header", [".param vdd=1.6\n", ".temp 27\n", ".temp 27\n.temp 30\n.param vdd=1.8\n"])
def test_header_without_one_temp_or_supply(header):
    with pytest.raises(ModelError, match="times, not once"):
        model.header_values(header)


# LOOP GAIN OF THE COMPILED MODULE


def hand_loop(params: dict, gm2: float, gds2: float, rload: float) -> np.ndarray:
    """T(s) = beta gm1 gm2 (1 + s Cc (Rz - 1/gm2)) / (G1 G2 + s b1 + s^2 b2), from the
    nodal equations of gate and vout with Cc in series with Rz and no other
    capacitance on the gate."""
    total = params["rtop"] + params["rbottom"]
    beta = params["rbottom"] / total
    g1 = params["gvin"] + params["gvss"]
    g2 = 1 / rload + 1 / total + gds2
    cc, rz, c2 = params["cc"], params["rz"], params["cload"]
    b1 = g1 * c2 + g1 * g2 * rz * cc + cc * (g1 + g2 + gm2)
    b2 = g1 * c2 * rz * cc + cc * c2
    return beta * params["gm1"] * gm2 * (1 + S * cc * (rz - 1 / gm2)) / (g1 * g2 + S * b1 + S**2 * b2)


def margin(gain: np.ndarray) -> dict[str, float]:
    return measure.loop(FREQUENCY, gain.real, gain.imag)


def model_loop(osdi: Path, folder: Path) -> tuple[np.ndarray, dict, float, float]:
    """Loop gain of the module on the two-stage case, and its small signal at the load."""
    params, vdd, temp = two_stage()
    log = model.run_model("model_loop", folder, osdi, params, vdd, temp)
    vout = model.echoed(log, "vout")
    rload = 1.2 / 1e-3
    current = vout / rload + vout / (params["rtop"] + params["rbottom"])
    device = tuple(params[key] for key in ("ispec", "vth", "slope", "lambda"))
    phit = model.thermal_voltage(temp)
    low, high = 0.0, vdd
    for _ in range(100):
        middle = (low + high) / 2
        if model.pass_current(device, middle, vdd - vout, phit) < current:
            low = middle
        else:
            high = middle
    _, gm2, gds2 = model.pass_small_signal(device, (low + high) / 2, vdd - vout, phit)
    data = measure.read_wrdata(folder / "model_loop.dat")
    frequency, t_re, t_im = measure.pick(data, ("frequency", "t_re", "t_im"))
    gain = np.interp(np.log10(FREQUENCY), np.log10(frequency), t_re) + 1j * np.interp(
        np.log10(FREQUENCY), np.log10(frequency), t_im
    )
    return gain, params, gm2, gds2


def test_loop_gain_has_two_poles_and_one_zero(osdi, tmp_path):
    gain, params, gm2, gds2 = model_loop(osdi, tmp_path)
    expected = hand_loop(params, gm2, gds2, 1.2e3)
    below = FREQUENCY <= 1e7
    assert np.max(np.abs(gain[below] / expected[below] - 1)) < 0.005
    simulated, hand = margin(gain), margin(expected)
    assert simulated["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.3)
    assert simulated["ugf_hz"] == pytest.approx(hand["ugf_hz"], rel=0.01)
    assert simulated["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.1)


def test_hand_answer_tells_cc_and_the_zero_apart(osdi, tmp_path):
    # Half the Miller capacitor, or the zero in the right half-plane, must each
    # miss the simulated loop by far more than the tolerance above.
    gain, params, gm2, gds2 = model_loop(osdi, tmp_path)
    simulated = margin(gain)
    halved = margin(hand_loop({**params, "cc": params["cc"] / 2}, gm2, gds2, 1.2e3))
    flipped = {**params, "rz": 2 / gm2 - params["rz"]}
    right_half = margin(hand_loop(flipped, gm2, gds2, 1.2e3))
    assert abs(halved["ugf_hz"] / simulated["ugf_hz"] - 1) > 0.3
    assert abs(right_half["pm_deg"] - simulated["pm_deg"]) > 20


def test_dropout_follows_the_re_arm(osdi, tmp_path):
    params, vdd, temp = two_stage()
    params.update(vuvlo=1.35, gclamp=1e-3)
    model.run_model("model_dropout", tmp_path, osdi, params, vdd, temp)
    data = measure.read_wrdata(tmp_path / "model_dropout.dat")
    dropout = measure.figures("dropout", data)["dropout_mv"]
    vout = data["vout"][0]
    assert dropout == pytest.approx(1e3 * (1.35 - 0.98 * vout), abs=2 * 1e3 * params["uvwidth"])


def test_model_must_settle_at_the_transistors_point(osdi, tmp_path):
    params, vdd, temp = two_stage()
    with pytest.raises(ModelError, match="the model settles at"):
        model.model_figures(tmp_path, params, vdd, temp, 1.25)


# BLOCK FITS


def test_transconductance_with_its_mirror():
    y = 2e-4 * (1 + S / (2 * 2 * np.pi * 20e6)) / (1 + S / (2 * np.pi * 20e6))
    fit = model.fit_transconductance(FREQUENCY, y)
    assert fit["gm1"] == pytest.approx(2e-4, rel=1e-6)
    assert fit["fmirror"] == pytest.approx(20e6, rel=1e-3)


def test_transconductance_refuses_a_swapped_sign():
    with pytest.raises(ModelError, match="gm1"):
        model.fit_transconductance(FREQUENCY, -2e-4 / (1 + S / (2 * np.pi * 20e6)))


def test_transconductance_without_a_pole():
    with pytest.raises(ModelError, match="no mirror pole"):
        model.fit_transconductance(FREQUENCY, np.full(FREQUENCY.size, 2e-4 + 0j))


COMP = {"cc": 16e-12, "rz": 3.5e3, "cinner": 0.3e-12, "crz": 1.3e-12, "cwell": 2.5e-12, "cgate": 0.3e-12}


def core_ports(comp: dict, gout: float = 1.8e-6):
    """Y_go, Y_oo and Y_gg of the compensation network by nodal analysis:
    gate, vout, inner and the middle of Rz, with the last two eliminated."""
    ports = []
    for s in S:
        y = np.zeros((4, 4), complex)
        for a, b, value in [
            (0, 2, s * comp["cc"]),
            (2, 3, 2 / comp["rz"]),
            (3, 1, 2 / comp["rz"]),
            (2, None, s * comp["cinner"]),
            (3, None, s * comp["crz"]),
            (1, None, s * comp["cwell"]),
            (0, None, gout + s * comp["cgate"]),
        ]:
            y[a, a] += value
            if b is not None:
                y[b, b] += value
                y[a, b] -= value
                y[b, a] -= value
        reduced = y[:2, :2] - y[:2, 2:] @ np.linalg.solve(y[2:, 2:], y[2:, :2])
        ports.append((reduced[0, 1], reduced[1, 1], reduced[0, 0]))
    return tuple(np.array(column) for column in zip(*ports))


def test_comp_network_from_the_core_ports():
    fit = model.fit_comp(FREQUENCY, *core_ports(COMP))
    for key, value in COMP.items():
        assert fit[key] == pytest.approx(value, rel=1e-3), key
    assert fit["gout"] == pytest.approx(1.8e-6, rel=1e-4)


def test_comp_network_halved():
    # One of the two Cc devices left open halves Cc and its bottom plate.
    whole = model.fit_comp(FREQUENCY, *core_ports(COMP))
    half = model.fit_comp(FREQUENCY, *core_ports({**COMP, "cc": 8e-12, "cinner": 0.15e-12}))
    assert half["cc"] / whole["cc"] == pytest.approx(0.5, rel=1e-3)


def test_comp_network_refuses_garbage():
    y_go, y_oo, y_gg = core_ports(COMP)
    y_go[100] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        model.fit_comp(FREQUENCY, y_go, y_oo, y_gg)


def test_supply_path_with_the_pull_up():
    tau = 4e-6
    g = 1.8e-6 + 5.5e-6 * S * tau / (1 + S * tau) + S * 0.15e-12
    fit = model.fit_supply(FREQUENCY, -g)
    assert fit["gvin_total"] == pytest.approx(1.8e-6, rel=1e-4)
    assert fit["gpullup"] == pytest.approx(5.5e-6, rel=1e-2)
    assert fit["tpullup"] == pytest.approx(tau, rel=1e-2)
    assert fit["cvin"] == pytest.approx(0.15e-12, rel=2e-2)


def test_divider_ratio_and_pole():
    top, bottom, cfb, cdiv = 20e3, 100e3, 60e-15, 3.4e-12
    h = bottom / (top + bottom) / (1 + S * top * bottom / (top + bottom) * cfb)
    y = 1 / (top + bottom) + S * cdiv
    fit = model.fit_divider(FREQUENCY, h, y, bottom / (top + bottom))
    assert fit["rtop"] == pytest.approx(top, rel=1e-6)
    assert fit["rbottom"] == pytest.approx(bottom, rel=1e-6)
    assert fit["cfb"] == pytest.approx(cfb, rel=1e-2)
    assert fit["cdivider"] == pytest.approx(cdiv, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.0, 1.2, math.nan])
def test_divider_refuses_a_ratio_outside_zero_and_one(ratio):
    y = np.full(FREQUENCY.size, 1 / 120e3 + 0j)
    with pytest.raises(ModelError, match="ratio"):
        model.fit_divider(FREQUENCY, np.full(FREQUENCY.size, 0.8 + 0j), y, ratio)


PASS = (6.5e-4, 0.58, 1.3, 0.08)
PHIT = model.thermal_voltage(27.0)


def pass_grid(device=PASS):
    vsg, vsd = np.meshgrid(np.arange(0.3, 1.55, 0.1), np.arange(0.0, 1.31, 0.01))
    return vsg.ravel(), vsd.ravel(), model.pass_current(device, vsg.ravel(), vsd.ravel(), PHIT)


def pass_load(device=PASS, vsg=0.64, vsd=0.6):
    current, gm2, gds2 = model.pass_small_signal(device, vsg, vsd, PHIT)
    return {"vsg": vsg, "vsd": vsd, "current": current, "gm2": gm2, "gds2": gds2}


def test_pass_device_characteristic():
    fit = model.fit_pass(*pass_grid(), pass_load(), PHIT)
    for key, value in zip(("ispec", "vth", "slope", "lambda"), PASS):
        assert fit[key] == pytest.approx(value, rel=1e-3)
    assert fit["pass_rms_error"] < 1e-4


def test_pass_device_meets_the_load_exactly():
    # The characteristic of another device, with the load's figures kept:
    # the fit must give way on the curve, never at the load.
    load = pass_load()
    fit = model.fit_pass(*pass_grid((5e-4, 0.55, 1.4, 0.05)), load, PHIT)
    device = tuple(fit[key] for key in ("ispec", "vth", "slope", "lambda"))
    current, gm2, gds2 = model.pass_small_signal(device, load["vsg"], load["vsd"], PHIT)
    assert current == pytest.approx(load["current"], rel=1e-5)
    assert gm2 == pytest.approx(load["gm2"], rel=1e-5)
    assert gds2 == pytest.approx(load["gds2"], rel=1e-5)


def test_pass_device_refuses_a_dead_characteristic():
    vsg, vsd, current = pass_grid()
    with pytest.raises(ModelError, match="fewer than 20"):
        model.fit_pass(vsg, vsd, current * 1e-6, pass_load(), PHIT)


AMPLIFIER = {"itail": 20e-6, "vfloor": 0.3, "knee_floor": 0.05, "knee_top": 0.08}
MEASURED = {"gm1": 2.1e-4, "gout": 1.8e-6, "gvin_total": 1.83e-6}
OP = {"vin": 1.8, "gate": 1.16, "fb": 0.99985, "vref": 1.0}


def test_closure_keeps_the_measured_small_signal():
    closed = model.close_amplifier(MEASURED, AMPLIFIER, OP)
    params = {**AMPLIFIER, **closed}
    h = 1e-6

    def current(vin=OP["vin"], fb=OP["fb"], gate=OP["gate"]):
        return float(model.amplifier_current(params, vin, fb, OP["vref"], gate))

    assert abs(current()) < 1e-15
    assert (current(fb=OP["fb"] + h) - current(fb=OP["fb"] - h)) / (2 * h) == pytest.approx(2.1e-4, rel=1e-6)
    assert -(current(gate=OP["gate"] + h) - current(gate=OP["gate"] - h)) / (2 * h) == pytest.approx(1.8e-6, rel=1e-4)
    assert (current(vin=OP["vin"] + h) - current(vin=OP["vin"] - h)) / (2 * h) == pytest.approx(1.83e-6, rel=1e-4)


def test_swing_from_the_overdrive_curves():
    params = {**AMPLIFIER, **model.close_amplifier(MEASURED, AMPLIFIER, OP)}
    high = np.arange(OP["gate"], OP["vin"] + 1e-9, 0.005)
    low = np.arange(OP["gate"], -1e-9, -0.005)
    curves = {
        "source": (high, model.amplifier_current(params, OP["vin"], OP["fb"] + model.SWING_STEP, OP["vref"], high)),
        "floor": (low, model.amplifier_current(params, OP["vin"], OP["fb"] * model.VOUT_DROPOUT, OP["vref"], low)),
    }
    fit = model.fit_swing(curves, MEASURED, OP)
    for key, value in AMPLIFIER.items():
        assert fit[key] == pytest.approx(value, rel=1e-3)


def test_swing_refuses_a_floor_that_never_holds():
    high = np.arange(OP["gate"], OP["vin"], 0.005)
    low = np.arange(OP["gate"], 0, -0.005)
    curves = {"source": (high, np.full(high.size, 2e-5)), "floor": (low, np.full(low.size, -4e-6))}
    with pytest.raises(ModelError, match="never changes sign"):
        model.fit_swing(curves, MEASURED, OP)


def test_under_voltage_threshold():
    vin = np.arange(1.8, 1.049, -0.002)
    current = np.where(vin < 1.333, 1.5e-4 * vin / 1.333, 0.0) - 8e-8
    fit = model.fit_under_voltage(vin, current, 0.64)
    assert fit["vuvlo"] == pytest.approx(1.333, abs=0.002)
    assert fit["uvwidth"] == pytest.approx(0.001, rel=1e-6)
    assert fit["gclamp"] == pytest.approx(1.5e-4 / 0.64, rel=0.01)


def test_under_voltage_refuses_a_sweep_without_a_trip():
    vin = np.arange(1.8, 1.049, -0.002)
    with pytest.raises(ModelError, match="no clamp current"):
        model.fit_under_voltage(vin, np.full(vin.size, -8e-8), 0.64)


# RUN FILES


def test_garbled_ac_record():
    with pytest.raises(ModelError, match="not finite"):
        model.read_ac(CASES / "ac_garbled.dat", ["i(vcgate)"])


def test_ac_record_without_a_probe(tmp_path):
    ones = np.ones(FREQUENCY.size)
    path = write_dat(tmp_path, "ac_fb", ["frequency", "i_vcgate_re", "i_vcgate_im"], FREQUENCY, ones, ones)
    assert model.read_ac(path, ["i(vcgate)"])[1]["i(vcgate)"][0] == 1 + 1j
    with pytest.raises(ModelError, match="missing column i_vcfb_re"):
        model.read_ac(path, ["i(vcgate)", "i(vcfb)"])


@pytest.mark.parametrize("log", ["", "vout = 1.2\nvout = 1.2\n", "vout = 1.2V\n"])
def test_echo_read_once_as_a_number(log):
    with pytest.raises(ModelError, match="vout"):
        model.echoed(log, "vout")


def test_nested_sweep_split():
    sweep = np.tile(np.arange(1.8, 0.49, -0.01), 3)
    pieces = model.split_nested(sweep, np.arange(sweep.size), 3)
    assert [piece[0].size for piece in pieces] == [131] * 3
    with pytest.raises(ModelError, match="3 pieces, 4 expected"):
        model.split_nested(sweep, np.arange(sweep.size), 4)


def test_compile_without_openvaf(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="openvaf is not on PATH"):
        model.compile_model(tmp_path)


def test_blocks_deck_leaves_the_re_arm_sweep_out():
    op = {"fb": 1.0, "gate": 2.4, "vout": 1.2}
    _, control = model.blocks_deck(op, 3.3, 3, "")
    assert "\nop\n" in control and "dc vin" not in control and "under_voltage.dat" not in control


def test_under_voltage_control_sweeps_vin_down_after_its_own_op():
    control = model.under_voltage_control(3.3)
    lines = control.splitlines()
    assert lines.index("op") < next(k for k, line in enumerate(lines) if line.startswith("dc vin 3.3 "))
    sweep = next(line for line in lines if line.startswith("dc vin")).split()
    assert float(sweep[2]) == 3.3 and float(sweep[3]) < 3.3 and float(sweep[4]) < 0
    assert "wrdata under_voltage.dat iclamp" in lines


def test_comp_network_with_a_leak_between_vout_and_gate():
    # 1 nS between vout and the gate, as a drawn core showed: at 1 kHz it
    # outweighs Cc in Re(-1/Y_go), whose mean over 1 kHz to 1 MHz goes
    # negative, and Rz must still come out right.
    y_go, y_oo, y_gg = core_ports(COMP)
    fit = model.fit_comp(FREQUENCY, y_go + 1e-9, y_oo, y_gg)
    assert fit["rz"] == pytest.approx(COMP["rz"], rel=0.02)
    assert fit["cc"] == pytest.approx(COMP["cc"], rel=0.02)

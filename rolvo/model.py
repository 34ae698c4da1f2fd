"""Verilog-A loop model fitted to block simulations, and its sign-off bench.

    python3 -m rolvo.model        (as the command bench model)
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from rolvo import acbench, kit, measure, tester

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "rolvo_loop.va"
BENCHES = ROOT / "benches"
MODULE = "rolvo_loop"
CARD_NAME = "rolvo_model"

LOAD = "1m"
VOUT_DROPOUT = 0.98          # of the regulated output, as the dropout row reads it
SWING_STEP = 0.2             # V, input overdrive of the upper swing curve
SWING_SWEEP = 0.005          # V
UV_LOWEST = 1.05             # V, end of the under-voltage sweep
UV_SWEEP = 0.002             # V
UV_MIN_JUMP = 1e-6           # A, a clamp current that the sweep must show
FLOOR_WINDOW = 0.05          # V, fitted below the floor's crossing
PASS_VSG = (0.3, 1.5, 0.1)   # V, gate drive of the pass characteristic
RATE_TAP = 105.6 / 100       # the divider's fbrate over fb, units of 1 kOhm
SINK_TAP = 95.2 / 100        # fbsink over fb
PASS_VSD_LOW = 0.5           # V, lowest drain voltage of the characteristic
PASS_SWEEP = 0.01            # V
PASS_MIN_CURRENT = 10e-6     # A, fitted from here up
BOLTZMANN = 1.3806503e-23
CHARGE = 1.602176462e-19

# FIT BANDS, HZ
LOW_BAND = (1.0, 100.0)
CAP_BAND = (1e3, 1e6)
COMP_BAND = (1e4, 1e7)
SUPPLY_BAND = (1.0, 3e6)
MIRROR_BAND = (1e4, 1e7)
DIVIDER_BAND = (1e5, 1e7)
MIRROR_PHASE_MIN = 0.05      # deg, below it the sweep shows no mirror pole
SANE_VOUT = (1.1, 1.3)       # V, outside it the regulator is not regulating
VOUT_MATCH = 1e-3            # V, model against transistors at the operating point

FIT_STEPS = 200
CLOSURE_STEPS = 20
ROUNDS = 6
GRID = 60
GOLDEN_STEPS = 80


class ModelError(RuntimeError):
    pass


# PARAMETERS OF THE MODULE


def parameter_names(source: Path = SOURCE) -> list[str]:
    """The module's parameters in the order it declares them."""
    try:
        text = source.read_text()
    except OSError as error:
        raise ModelError(f"{source}: cannot read ({error.strerror})") from None
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", text, flags=re.M)
    if not names:
        raise ModelError(f"{source}: no parameters")
    return names


def model_card(params: dict[str, float], source: Path = SOURCE) -> str:
    """The .model line for a full set of parameters; a missing, unknown or
    non-finite value is refused."""
    names = parameter_names(source)
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError(f"model parameter missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(names))
    if unknown:
        raise ModelError(f"not a model parameter: {', '.join(unknown)}")
    lines = [f".model {CARD_NAME} {MODULE}"]
    for name in names:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"model parameter {name} = {value!r} is not a finite number")
        lines.append(f"+ {name}={value:.9g}")
    return "\n".join(lines) + "\n"


def header_values(text: str) -> tuple[float, float]:
    """Supply and temperature of a corner header."""
    values = {}
    for name, pattern in (("vdd", r"^\s*\.param\s+vdd\s*=\s*(\S+)"), ("temp", r"^\s*\.temp\s+(\S+)")):
        found = re.findall(pattern, text, flags=re.M | re.I)
        if len(found) != 1:
            raise ModelError(f"the header gives {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"the header's {name} {found[0]!r} is not a number") from None
    return values["vdd"], values["temp"]


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN * (temp + 273.15) / CHARGE


# NUMERICS


def band(frequency: np.ndarray, limits: tuple[float, float], what: str) -> np.ndarray:
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"{what}: fewer than 3 points between {limits[0]:g} and {limits[1]:g} Hz")
    return inside


def finite(value: float, what: str) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def positive(value: float, what: str) -> float:
    value = finite(value, what)
    if value <= 0:
        raise ModelError(f"{what} = {value:.4g} is not positive")
    return value


def least_squares(residual, start, what: str, steps: int = FIT_STEPS) -> np.ndarray:
    """Levenberg-Marquardt with a difference Jacobian."""
    p = np.array(start, dtype=float)
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise ModelError(f"{what}: the starting point gives no finite residual")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(1.0, abs(p[k]))
            moved = p.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = p + delta
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial) if np.all(np.isfinite(r_trial)) else math.inf
            if cost_trial < cost:
                p, r = trial, r_trial
                done = cost - cost_trial <= 1e-12 * cost
                cost = cost_trial
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or done:
            break
    return p


def minimize_log(function, low: float, high: float) -> float:
    """The argument in [low, high] that minimises a function, on a log scale."""
    grid = np.geomspace(low, high, GRID)
    costs = [function(x) for x in grid]
    best = int(np.nanargmin(costs))
    a = math.log(grid[max(best - 1, 0)])
    b = math.log(grid[min(best + 1, GRID - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(GOLDEN_STEPS):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if function(math.exp(c)) < function(math.exp(d)):
            b = d
        else:
            a = c
    return math.exp((a + b) / 2)


# BLOCK FITS
# Admittances are Y[k][j]: current into the block at port k for one volt at
# port j, with every other port held at AC ground.


def fit_transconductance(frequency: np.ndarray, y: np.ndarray) -> dict[str, float]:
    """gm1 and the mirror pole from the current out of the gate port per volt at fb.

    Half the signal takes the mirror, so the transadmittance is
    gm1 (1 + s/2wm)/(1 + s/wm)."""
    low = band(frequency, LOW_BAND, "transconductance")
    gm1 = positive(np.mean(y[low].real), "gm1")
    inside = band(frequency, MIRROR_BAND, "mirror pole")
    phase = np.degrees(np.angle(y[inside] / gm1))
    f = frequency[inside]
    if abs(np.degrees(np.angle(y[low][0]))) > 1.0:
        raise ModelError("transconductance: phase at low frequency is not zero, sign or probe is wrong")
    if phase.min() > -MIRROR_PHASE_MIN:
        raise ModelError("transconductance: no mirror pole in the sweep")

    measured = y[inside] / gm1

    def cost(pole: float) -> float:
        model = (1 + 1j * f / (2 * pole)) / (1 + 1j * f / pole)
        return float(np.sum(np.abs(model / measured - 1) ** 2))

    return {"gm1": gm1, "fmirror": minimize_log(cost, 1e5, 1e11)}


def capacitance(frequency: np.ndarray, y: np.ndarray, what: str, limits=CAP_BAND) -> float:
    inside = band(frequency, limits, what)
    c = np.mean(y[inside].imag / (2 * np.pi * frequency[inside]))
    return finite(c, what)


def comp_ports(s: np.ndarray, comp: dict[str, float]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Y_go, Y_oo and Y_gg of the compensation network and the amplifier's own output.

    Cc runs from gate to inner, Rz from inner to vout in two halves, with
    cinner on inner, crz on the middle of Rz and cwell on vout, all to vss.
    The amplifier adds gout + s cgate on the gate."""
    a = s * comp["cc"]
    b = 2 / comp["rz"]
    inner = a + b + s * comp["cinner"]
    middle = 2 * b + s * comp["crz"]

    # gate driven, vout held
    v_inner = a / (inner - b * b / middle)
    y_gg = comp["gout"] + s * comp["cgate"] + a * (1 - v_inner)

    # vout driven, gate held
    v_middle = b / (middle - b * b / inner)
    y_oo = s * comp["cwell"] + b * (1 - v_middle)
    y_go = -a * b * v_middle / inner
    return y_go, y_oo, y_gg


COMP_KEYS = ("cc", "rz", "cinner", "crz", "cwell", "cgate")


def fit_comp(frequency: np.ndarray, y_go: np.ndarray, y_oo: np.ndarray, y_gg: np.ndarray) -> dict[str, float]:
    """The compensation network and the amplifier's output from the core's gate
    and vout ports, fitted to all three admittances at once.

    Cc and the series resistance start from -1/Y_go = Rz' + 1/sCc, and the
    amplifier's output conductance is what Y_gg + Y_go leaves at low frequency."""
    for name, y in (("Y_go", y_go), ("Y_oo", y_oo), ("Y_gg", y_gg)):
        if not np.all(np.isfinite(y)) or np.any(y == 0):
            raise ModelError(f"compensation: {name} is not finite and non-zero")
    inside = band(frequency, CAP_BAND, "compensation")
    omega = 2 * np.pi * frequency
    z = -1 / y_go
    cc = 1 / positive(np.mean(-omega[inside] * z[inside].imag), "1/Cc")
    # Rz from the band's top decade: lower down, a conductance of a nanosiemens
    # between vout and the gate (leakage of the devices on both) swamps Re(-1/Y_go).
    top = band(frequency, (CAP_BAND[1] / 10, CAP_BAND[1]), "compensation series resistance")
    series = positive(np.median(z[top].real), "Rz")
    low = band(frequency, LOW_BAND, "amplifier output")
    gout = positive(np.mean((y_gg + y_go)[low].real), "amplifier output conductance")
    well = positive(np.mean((y_oo + y_go)[inside].imag / omega[inside]), "core capacitance on vout")

    wide = band(frequency, COMP_BAND, "compensation")
    s = 1j * omega[wide]
    measured = np.concatenate([y_go[wide], y_oo[wide], y_gg[wide]])

    def residual(q):
        comp = dict(zip(COMP_KEYS, np.exp(q)), gout=gout)
        error = (np.concatenate(comp_ports(s, comp)) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    start = np.log([cc, series, 0.05 * cc, 0.05 * cc, well, 0.02 * cc])
    comp = dict(zip(COMP_KEYS, np.exp(least_squares(residual, start, "compensation"))), gout=gout)
    for key in COMP_KEYS:
        finite(comp[key], f"compensation {key}")
    comp["rms_error"] = float(np.sqrt(np.mean(residual(np.log([comp[key] for key in COMP_KEYS])) ** 2)))
    return comp


def fit_supply(frequency: np.ndarray, y_gv: np.ndarray) -> dict[str, float]:
    """The amplifier's output referred to VIN: -Y_gv = gvin + gpullup s tau/(1 + s tau) + s cvin."""
    low = band(frequency, LOW_BAND, "supply path")
    g = -y_gv
    gvin = finite(np.mean(g[low].real), "output conductance to VIN")
    inside = band(frequency, SUPPLY_BAND, "supply path")
    s = 1j * 2 * np.pi * frequency[inside]
    left = g[inside] - gvin
    weight = 1 / np.abs(g[inside])

    def solve(tau: float) -> tuple[float, float, float]:
        columns = np.stack([s * tau / (1 + s * tau), s], axis=1) * weight[:, None]
        target = left * weight
        real = np.concatenate([columns.real, columns.imag])
        values, *_ = np.linalg.lstsq(real, np.concatenate([target.real, target.imag]), rcond=None)
        values = np.maximum(values, 0.0)
        error = float(np.sum(np.abs(target - columns @ values) ** 2))
        return float(values[0]), float(values[1]), error

    tau = minimize_log(lambda value: solve(value)[2], 1e-9, 1e-2)
    gpullup, cvin, _ = solve(tau)
    return {"gvin_total": gvin, "gpullup": gpullup, "tpullup": tau, "cvin": cvin}


def fit_divider(frequency: np.ndarray, h: np.ndarray, y: np.ndarray, ratio: float) -> dict[str, float]:
    """Top and bottom resistance from the DC ratio and the small-signal conductance,
    and the fb capacitance from the phase of the open tap."""
    low = band(frequency, LOW_BAND, "divider")
    total = 1 / positive(np.mean(y[low].real), "divider conductance")
    if not 0 < ratio < 1:
        raise ModelError(f"divider ratio {ratio:.4g} is not between 0 and 1")
    top, bottom = total * (1 - ratio), total * ratio
    small = positive(np.mean(h[low].real), "divider small-signal ratio")
    inside = band(frequency, DIVIDER_BAND, "divider pole")
    omega = 2 * np.pi * frequency[inside]
    thevenin = top * bottom / total
    lag = (small / h[inside] - 1).imag
    cfb = float(np.sum(lag * omega) / np.sum(omega**2)) / thevenin
    return {
        "rtop": top,
        "rbottom": bottom,
        "cfb": positive(cfb, "fb capacitance of the divider"),
        "cdivider": capacitance(frequency, y, "divider capacitance on vout"),
    }


def pass_current(p, vsg, vsd, phit: float):
    """Drain current of the pass device as the module computes it: p = ispec, vth, slope, lambda."""
    ispec, vth, slope, lam = p
    scale = 2 * slope * phit
    forward = np.logaddexp(0.0, (vsg - vth) / scale)
    reverse = np.logaddexp(0.0, (vsg - vth - slope * vsd) / scale)
    return ispec * (forward**2 - reverse**2) * np.exp(lam * vsd)


def pass_small_signal(p, vsg: float, vsd: float, phit: float) -> tuple[float, float, float]:
    h = 1e-5
    current = float(pass_current(p, vsg, vsd, phit))
    gm = float(pass_current(p, vsg + h, vsd, phit) - pass_current(p, vsg - h, vsd, phit)) / (2 * h)
    gds = float(pass_current(p, vsg, vsd + h, phit) - pass_current(p, vsg, vsd - h, phit)) / (2 * h)
    return current, gm, gds


def fit_pass(vsg, vsd, current, op: dict[str, float], phit: float) -> dict[str, float]:
    """The smooth I(V) through the characteristic, then exact at the load.

    op holds vsg, vsd, current, gm2 and gds2 at the load."""
    keep = (current > PASS_MIN_CURRENT) & (vsd > 0)
    if np.count_nonzero(keep) < 20:
        raise ModelError("pass device: fewer than 20 points of its characteristic above 10 uA")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]
    target = np.array([op["current"], op["gm2"], op["gds2"]])
    if np.any(target <= 0):
        raise ModelError("pass device: current, gm2 or gds2 at the load is not positive")

    def unpack(q):
        return math.exp(q[0]), q[1], q[2], q[3]

    def residual(q):
        p = unpack(q)
        model = pass_current(p, vsg, vsd, phit)
        if np.any(model <= 0):
            return np.full(vsg.size + 3, np.inf)
        at_op = np.array(pass_small_signal(p, op["vsg"], op["vsd"], phit))
        if np.any(at_op <= 0):
            return np.full(vsg.size + 3, np.inf)
        return np.concatenate([np.log(model / current), 10 * np.log(at_op / target)])

    start = [math.log(op["current"]), op["vsg"] - 0.1, 1.3, 0.05]
    start[0] += math.log(op["current"] / float(pass_current(unpack(start), op["vsg"], op["vsd"], phit)))
    q = least_squares(residual, start, "pass device")

    # Exact at the load: ispec, vth and lambda for the current, gm2 and gds2.
    def at_load(free):
        p = unpack([free[0], free[1], q[2], free[2]])
        at_op = np.array(pass_small_signal(p, op["vsg"], op["vsd"], phit))
        if np.any(at_op <= 0):
            return np.full(3, np.inf)
        return np.log(at_op / target)

    free = least_squares(at_load, [q[0], q[1], q[3]], "pass device at the load")
    if np.max(np.abs(at_load(free))) > 1e-6:
        raise ModelError("pass device: the I(V) cannot meet the current, gm2 and gds2 at the load")
    ispec, vth, slope, lam = unpack([free[0], free[1], q[2], free[2]])
    if lam < 0 or slope <= 0 or vth <= 0:
        raise ModelError(f"pass device: fit out of range (vth {vth:.3g} V, slope {slope:.3g}, lambda {lam:.3g}/V)")
    fitted = pass_current((ispec, vth, slope, lam), vsg, vsd, phit)
    return {
        "ispec": ispec,
        "vth": vth,
        "slope": slope,
        "lambda": lam,
        "pass_rms_error": float(np.sqrt(np.mean(np.log(fitted / current) ** 2))),
    }


# AMPLIFIER AT ITS OPERATING POINT


def amplifier_current(params: dict[str, float], vin, vfb, vref, vgate):
    """DC current out of the amplifier into the gate node, as the module computes it."""
    balance = np.tanh(params["gm1"] * (vfb - vref - params["vos"]) / params["itail"])
    up = 0.5 * params["itail"] * (1 + balance) * np.tanh((vin - vgate) / params["knee_top"])
    down = 0.5 * params["itail"] * (1 - balance) * np.tanh((vgate - params["vfloor"]) / params["knee_floor"])
    return up - down + params["gvin"] * (vin - vgate) - params["gvss"] * vgate


def close_amplifier(measured: dict[str, float], swing: dict[str, float], op: dict[str, float]) -> dict[str, float]:
    """gm1, the offset and the two output conductances of the module that give
    the measured gm1, output conductance and VIN share at the operating point,
    with no gate current there.

    measured holds gm1, gout and gvin_total; op holds vin, gate, fb and vref."""
    itail, floor, knee_floor, knee_top = (swing[key] for key in ("itail", "vfloor", "knee_floor", "knee_top"))
    vin, gate = op["vin"], op["gate"]
    top = math.tanh((vin - gate) / knee_top)
    bottom = math.tanh((gate - floor) / knee_floor)
    if top <= 0 or bottom <= 0:
        raise ModelError("amplifier: the gate lies outside its swing at the operating point")
    gvin, gvss = measured["gvin_total"], measured["gout"] - measured["gvin_total"]
    balance = 0.0
    for _ in range(CLOSURE_STEPS):
        conductance = gvin * (vin - gate) - gvss * gate
        balance = (-2 * conductance / itail - top + bottom) / (top + bottom)
        if not -1 < balance < 1:
            raise ModelError("amplifier: the tail cannot hold the gate at its operating point")
        up = 0.5 * itail * (1 + balance) * (1 - top**2) / knee_top
        down = 0.5 * itail * (1 - balance) * (1 - bottom**2) / knee_floor
        new = (measured["gvin_total"] - up, measured["gout"] - measured["gvin_total"] - down)
        moved = abs(new[0] - gvin) + abs(new[1] - gvss)
        gvin, gvss = new
        if moved < 1e-15:
            break
    else:
        raise ModelError("amplifier: the output conductances did not settle")
    gm1 = 2 * measured["gm1"] / ((1 - balance**2) * (top + bottom))
    vos = op["fb"] - op["vref"] - math.atanh(balance) * itail / gm1
    return {"gm1": gm1, "vos": vos, "gvin": gvin, "gvss": gvss}


def fit_swing(curves: dict[str, tuple[np.ndarray, np.ndarray]], measured, op) -> dict[str, float]:
    """Tail current and top knee from the gate current with fb well above vref;
    gate floor and its knee from the gate current at the dropout input, fb 2 %
    low, where the pair still holds the tail up. Each round is followed by the
    operating-point closure.

    Curves give the gate voltage and the current out of the amplifier."""
    source_gate, source = curves["source"]
    floor_gate, floor = curves["floor"]
    plateau = positive(source[0], "amplifier current at full overdrive")
    keep_source = (source > 0.05 * plateau) & (source_gate < op["vin"])
    if np.count_nonzero(keep_source) < 10:
        raise ModelError("amplifier swing: fewer than 10 points below VIN at full overdrive")
    sinking = positive(-floor[0], "amplifier sink current at the dropout input")
    rising = np.flatnonzero(floor > 0)
    if rising.size == 0 or rising[0] == 0:
        raise ModelError("amplifier swing: the gate current at the dropout input never changes sign")
    k = int(rising[0])
    crossing = measure.crossing(floor_gate[k - 1], floor_gate[k], floor[k - 1], floor[k], 0.0)
    keep_floor = floor_gate >= crossing - FLOOR_WINDOW
    swing = {"itail": plateau, "vfloor": max(crossing - 0.03, 0.01), "knee_floor": 0.03, "knee_top": 0.05}
    closed = close_amplifier(measured, swing, op)
    for _ in range(ROUNDS):

        def top(q):
            if min(q) <= 0:
                return np.full(np.count_nonzero(keep_source), np.inf)
            params = {**swing, "itail": q[0] * 1e-6, "knee_top": q[1], **closed}
            high = amplifier_current(params, op["vin"], op["fb"] + SWING_STEP, op["vref"], source_gate[keep_source])
            return (high - source[keep_source]) / plateau

        q = least_squares(top, [swing["itail"] * 1e6, swing["knee_top"]], "amplifier upper swing")
        swing.update(itail=q[0] * 1e-6, knee_top=q[1])

        def bottom(q):
            if q[1] <= 0:
                return np.full(np.count_nonzero(keep_floor), np.inf)
            params = {**swing, "vfloor": q[0], "knee_floor": q[1], **closed}
            low = amplifier_current(params, op["vin"], op["fb"] * VOUT_DROPOUT, op["vref"], floor_gate[keep_floor])
            return (low - floor[keep_floor]) / sinking

        q = least_squares(bottom, [swing["vfloor"], swing["knee_floor"]], "amplifier gate floor")
        swing.update(vfloor=q[0], knee_floor=q[1])
        closed = close_amplifier(measured, swing, op)
    for key in ("itail", "knee_floor", "knee_top"):
        positive(swing[key], f"amplifier {key}")
    if not 0 <= swing["vfloor"] < op["gate"]:
        raise ModelError(f"amplifier: gate floor {swing['vfloor']:.3g} V is not below the operating gate")
    return {**swing, **closed, "floor_crossing": crossing}


def fit_under_voltage(vin: np.ndarray, current: np.ndarray, drive: float) -> dict[str, float]:
    """Re-arm threshold, its half-width and the clamp's conductance from the
    gate current as VIN falls, with the gate held a fixed drive below VIN.

    The half-width is half the 10-90 % span, and at least half a step of the
    sweep, which is all the resolution it has."""
    if np.any(np.diff(vin) >= 0):
        raise ModelError("under-voltage sweep: VIN does not fall")
    jump = current - current[0]
    top = float(jump.max())
    if top < UV_MIN_JUMP:
        raise ModelError(f"under-voltage sweep: no clamp current down to {vin[-1]:.3g} V")
    k = int(np.flatnonzero(jump > 0.5 * top)[0])
    if k == 0:
        raise ModelError("under-voltage sweep: the clamp is on at the top of the sweep")
    threshold = measure.crossing(vin[k - 1], vin[k], jump[k - 1], jump[k], 0.5 * top)
    upper = vin[np.flatnonzero(jump > 0.1 * top)[0]]
    lower_index = int(np.flatnonzero(jump > 0.9 * top)[0])
    lower = vin[lower_index]
    step = abs(vin[1] - vin[0])
    return {
        "vuvlo": threshold,
        "uvwidth": max((upper - lower) / 2, step / 2),
        "gclamp": positive(jump[lower_index] / drive, "clamp conductance"),
    }


# BLOCK SIMULATIONS
# Each block hangs on its own sources, held at the regulator's operating point,
# and the core's inner nodes start from the settled power-up.

AC_RUNS = {
    "fb": (["vcfb"], ["i(vcgate)", "i(vcfb)"]),
    "gate": (["vcgate", "vpgate"], ["i(vcgate)", "i(vcvout)", "i(vpgate)", "i(vpvout)"]),
    "vout": (
        ["vcvout", "vpvout", "vdvout", "vlvout"],
        ["i(vcgate)", "i(vcvout)", "i(vpgate)", "i(vpvout)", "v(dfb)", "i(vdvout)", "i(vlvout)"],
    ),
    "vin": (["vin", "vpvin"], ["i(vcgate)"]),
}
ECHOES = {
    "pass_current": "i(vpvout)",
    "divider_fb": "v(dfb)",
    "vref": "v(vref)",
}


def column(expression: str) -> str:
    return re.sub(r"\W+", "_", expression).strip("_")


def pass_gates(vdd: float) -> list[float]:
    low, high, step = PASS_VSG
    count = int(round((high - low) / step)) + 1
    return [round(vdd - high + k * step, 6) for k in range(count)]


def blocks_deck(op: dict[str, float], vdd: float, code: int, nodesets: str) -> tuple[str, str]:
    """Circuit and control block of the block simulations."""
    fb, gate, vout = op["fb"], op["gate"], op["vout"]
    circuit = f"""
Vin vin 0 DC {{vdd}} AC 0
Xref vin 0 vref reference
Xcodes vin 0 vt0 vt1 vt2 vt3 rz0 rz1 rz2 code_pins vt=8 rz={code}

* CORE
* The gate is held a fixed drive below VIN. A large RC passes VIN's DC to the
* holding source but none of its AC, so a supply sweep keeps the drive while
* every AC run sees the gate at AC ground.
Xcore vin 0 vref cfb cgate cvout rz0 rz1 rz2 rrep cvcg cisense cfbrate cfbsink csg rolvo_core
Vcvcg cvcg 0 0
Vcisense cisense 0 0
Vcfb cfb 0 DC {fb:.9g} AC 0
Vcfbrate cfbrate 0 DC {fb * RATE_TAP:.9g} AC 0
Vcfbsink cfbsink 0 DC {fb * SINK_TAP:.9g} AC 0
Rtrack vin track 1
Ctrack track 0 1e6
Etrack held 0 track 0 1
Vcgate cgate held DC {gate - vdd:.9g} AC 0
Vcvout cvout 0 DC {vout:.9g} AC 0

* PASS DEVICE
* The sense finger's current goes to ground, as in the regulator.
Xpass pvin 0 pgate pvout pvcg pisense csg rolvo_pass
Ipvcg pvcg 0 0.25u
Vpisense pisense 0 0
Vpvin pvin 0 DC {{vdd}} AC 0
Vpgate pgate 0 DC {gate:.9g} AC 0
Vpvout pvout 0 DC {vout:.9g} AC 0

* DIVIDER, TAP OPEN
Xdiv vin 0 dvout dfb vt0 vt1 vt2 vt3 dfbrate dfbsink rolvo_divider
Vdvout dvout 0 DC {vout:.9g} AC 0

* LOAD
Xcl lvout 0 load_200p
Vlvout lvout 0 DC {vout:.9g} AC 0
{nodesets}"""
    control = ["set wr_singlescale", "set wr_vecnames", "op"]
    for name, expression in ECHOES.items():
        control += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    for run, (driven, probes) in AC_RUNS.items():
        control += [f"alter {source} acmag=1" for source in driven]
        control.append("ac dec 20 1 100meg")
        names = []
        for probe in probes:
            name = column(probe)
            control += [f"let {name}_re = real({probe})", f"let {name}_im = imag({probe})"]
            names += [f"{name}_re", f"{name}_im"]
        control.append(f"wrdata ac_{run}.dat {' '.join(names)}")
        control += [f"alter {source} acmag=0" for source in driven]
    control += [
        f"alter vcfb dc={fb * VOUT_DROPOUT:.9g}",
        f"dc vcgate {gate - vdd:.9g} {-vdd:.9g} -{SWING_SWEEP}",
        "let ifloor = i(vcgate)",
        "wrdata swing_floor.dat ifloor",
        f"alter vcfb dc={fb + SWING_STEP:.9g}",
        f"dc vcgate {gate - vdd:.9g} 0 {SWING_SWEEP}",
        "let isource = i(vcgate)",
        "wrdata swing_source.dat isource",
    ]
    return circuit, ".control\n" + "\n".join(control) + "\n.endc\n"


def under_voltage_control(vdd: float) -> str:
    """Control block of the re-arm's sweep, run on the blocks circuit apart
    from the rest: the sweep crosses the re-arm's hysteresis, where ngspice
    steps gmin, and that says nothing of the operating point before it."""
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"dc vin {vdd:.9g} {UV_LOWEST} -{UV_SWEEP}",
        "let iclamp = i(vcgate)",
        "wrdata under_voltage.dat iclamp",
    ]
    return ".control\n" + "\n".join(control) + "\n.endc\n"


def pass_deck(vdd: float) -> tuple[str, str]:
    """The pass device's characteristic on its own, since a sweep of the
    blocks deck would solve the core at every point."""
    gates = pass_gates(vdd)
    circuit = f"""
Xpass pvin 0 pgate pvout pvcg pisense csg rolvo_pass
Ipvcg pvcg 0 0.25u
Vpisense pisense 0 0
Vpvin pvin 0 DC {{vdd}}
Vpgate pgate 0 DC {gates[0]:.9g}
Vpvout pvout 0 DC {vdd:.9g}
"""
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vpvout {vdd:.9g} {PASS_VSD_LOW} -{PASS_SWEEP} vpgate {gates[0]:.9g} {gates[-1]:.9g} {PASS_VSG[2]}",
        "let id = i(vpvout)",
        "wrdata pass_dc.dat id",
    ]
    return circuit, ".control\n" + "\n".join(control) + "\n.endc\n"


def echoed(log: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise ModelError(f"the run printed {name} {len(found)} times, not once")
    return finite(float(found[0]) if measure.is_number(found[0]) else math.nan, name)


def read_ac(path: Path, probes: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    try:
        data = measure.read_wrdata(path)
        names = [f"{column(probe)}_{part}" for probe in probes for part in ("re", "im")]
        values = measure.pick(data, ("frequency", *names))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    frequency = values[0]
    return frequency, {probe: values[1 + 2 * k] + 1j * values[2 + 2 * k] for k, probe in enumerate(probes)}


def read_sweep(path: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    try:
        return tuple(measure.pick(measure.read_wrdata(path), ("v-sweep", name)))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def split_nested(sweep: np.ndarray, values: np.ndarray, count: int) -> list[tuple[np.ndarray, np.ndarray]]:
    """A nested DC sweep as one piece for each value of the outer source."""
    starts = [0] + [k + 1 for k in np.flatnonzero(np.diff(sweep) > 0)]
    if len(starts) != count:
        raise ModelError(f"nested sweep has {len(starts)} pieces, {count} expected")
    ends = starts[1:] + [len(sweep)]
    return [(sweep[a:b], values[a:b]) for a, b in zip(starts, ends)]


def settled_point(settled: Path) -> tuple[dict[str, float], str]:
    """Port voltages and the core's nodesets from a settled power-up."""
    try:
        ic = settled.read_text()
    except OSError:
        raise ModelError(f"{settled}: no settled node voltages") from None
    voltages = dict(re.findall(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", ic, flags=re.M))
    op = {}
    for node in ("fb", "gate", "vout"):
        if node not in voltages or not measure.is_number(voltages[node]):
            raise ModelError(f"{settled}: no voltage for {node}")
        op[node] = finite(float(voltages[node]), f"settled {node}")
    core = [line for line in acbench.nodesets(ic).splitlines() if line.startswith(".nodeset v(xcore.")]
    if not core:
        raise ModelError(f"{settled}: no node voltages of the core")
    return op, "\n".join(core) + "\n"


def run_blocks(folder: Path, header: Path, netlist: Path, settled: Path, code: int) -> dict[str, float]:
    """The block simulations in folder; returns the operating point with its DC readings."""
    vdd, _ = header_values(header.read_text())
    missing = {"rolvo_core", "rolvo_pass", "rolvo_divider"} - acbench.netlist_cells(netlist)
    if missing:
        raise ModelError(f"the netlist lacks {', '.join(sorted(missing))}")
    op, nodesets = settled_point(settled)

    circuit, control = blocks_deck(op, vdd, code, nodesets)
    circuit = f".include {BENCHES / 'fixture.inc'}\n" + circuit
    log = acbench.run_composed("rolvo blocks at the 1 mA operating point", header, netlist, circuit, control,
                               folder, "blocks")
    acbench.refuse_transient_op(log, "blocks")
    op.update({name: echoed(log, name) for name in ECHOES}, vin=vdd)
    log = acbench.run_composed("rolvo re-arm sweep at the 1 mA operating point", header, netlist, circuit,
                               under_voltage_control(vdd), folder, "under_voltage")
    if "Transient op" in log:
        raise ModelError("under_voltage: the operating point fell back to a transient one")

    circuit, control = pass_deck(vdd)
    acbench.run_composed("rolvo pass device characteristic", header, netlist, circuit, control, folder, "pass")
    return op


def characterise(folder: Path, header: Path, netlist: Path, settled: Path, code: int) -> tuple[dict, dict]:
    """Every parameter of the module at this corner, and the block figures to print."""
    header, netlist = header.resolve(), netlist.resolve()
    vdd, temp = header_values(header.read_text())
    op = run_blocks(folder, header, netlist, settled, code)

    ac = {run: read_ac(folder / f"ac_{run}.dat", probes) for run, (_, probes) in AC_RUNS.items()}
    frequency = ac["fb"][0]
    for run, (f, _) in ac.items():
        if f.shape != frequency.shape or np.any(f != frequency):
            raise ModelError(f"ac_{run}.dat: frequencies differ from ac_fb.dat")
    fb_run, gate_run, vout_run, vin_run = (ac[run][1] for run in ("fb", "gate", "vout", "vin"))

    # AMPLIFIER AND COMPENSATION
    amplifier = fit_transconductance(frequency, fb_run["i(vcgate)"])
    amplifier["cin"] = capacitance(frequency, -fb_run["i(vcfb)"], "amplifier input capacitance")
    comp = fit_comp(frequency, -vout_run["i(vcgate)"], -vout_run["i(vcvout)"], -gate_run["i(vcgate)"])
    supply = fit_supply(frequency, -vin_run["i(vcgate)"])

    # PASS DEVICE
    low = band(frequency, LOW_BAND, "pass device")
    gm2 = positive(np.mean(-gate_run["i(vpvout)"][low].real), "gm2")
    gds2 = positive(np.mean(-vout_run["i(vpvout)"][low].real), "gds2")
    gate_total = capacitance(frequency, -gate_run["i(vpgate)"], "pass gate capacitance")
    cgd = capacitance(frequency, vout_run["i(vpgate)"], "pass gate-drain capacitance")
    drain_total = capacitance(frequency, -vout_run["i(vpvout)"], "pass drain capacitance")
    sweep, current = read_sweep(folder / "pass_dc.dat", "id")
    gates = pass_gates(vdd)
    vsg, vsd, ids = [], [], []
    for gate_volts, (drain, piece) in zip(gates, split_nested(sweep, current, len(gates))):
        vsg.append(np.full(drain.size, vdd - gate_volts))
        vsd.append(vdd - drain)
        ids.append(piece)
    load = {
        "vsg": vdd - op["gate"],
        "vsd": vdd - op["vout"],
        "current": positive(op["pass_current"], "pass current at the load"),
        "gm2": gm2,
        "gds2": gds2,
    }
    device = fit_pass(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(ids), load, thermal_voltage(temp))

    # DIVIDER AND LOAD
    divider = fit_divider(frequency, vout_run["v(dfb)"], -vout_run["i(vdvout)"], op["divider_fb"] / op["vout"])
    cload = capacitance(frequency, -vout_run["i(vlvout)"], "load capacitance")

    # SWING AND UNDER-VOLTAGE RE-ARM
    curves = {}
    for name, current in (("floor", "ifloor"), ("source", "isource")):
        held, values = read_sweep(folder / f"swing_{name}.dat", current)
        curves[name] = (held + vdd, values)
    measured = {"gm1": amplifier["gm1"], "gout": comp["gout"], "gvin_total": supply["gvin_total"]}
    swing = fit_swing(curves, measured, op)
    under_voltage = fit_under_voltage(*read_sweep(folder / "under_voltage.dat", "iclamp"), vdd - op["gate"])

    params = {
        "gm1": swing["gm1"],
        "itail": swing["itail"],
        "vos": swing["vos"],
        "fmirror": amplifier["fmirror"],
        "gvin": swing["gvin"],
        "gvss": swing["gvss"],
        "cgate": max(comp["cgate"] - supply["cvin"], 0.0),
        "cvin": supply["cvin"],
        "cin": positive(amplifier["cin"], "amplifier input capacitance"),
        "vfloor": swing["vfloor"],
        "knee_floor": swing["knee_floor"],
        "knee_top": swing["knee_top"],
        "gpullup": supply["gpullup"],
        **under_voltage,
        "tpullup": supply["tpullup"],
        "cc": comp["cc"],
        "rz": comp["rz"],
        "cinner": comp["cinner"],
        "crz": comp["crz"],
        "cwell": comp["cwell"],
        "ispec": device["ispec"],
        "vth": device["vth"],
        "slope": device["slope"],
        "lambda": device["lambda"],
        "cgs": positive(gate_total - cgd, "pass gate-source capacitance"),
        "cgd": positive(cgd, "pass gate-drain capacitance"),
        "cdb": positive(drain_total - cgd, "pass drain capacitance"),
        **divider,
        "cload": positive(cload, "load capacitance"),
    }
    records = {
        "gm1_us": amplifier["gm1"] * 1e6,
        "ro1_mohm": 1e-6 / comp["gout"],
        "fmirror_mhz": amplifier["fmirror"] * 1e-6,
        "cgate_pf": comp["cgate"] * 1e12,
        "cin_ff": amplifier["cin"] * 1e15,
        "itail_ua": swing["itail"] * 1e6,
        "vfloor_v": swing["vfloor"],
        "gate_floor_v": swing["floor_crossing"],
        "vuvlo_v": under_voltage["vuvlo"],
        "cc_pf": comp["cc"] * 1e12,
        "rz_kohm": comp["rz"] * 1e-3,
        "cinner_pf": comp["cinner"] * 1e12,
        "gm2_ms": gm2 * 1e3,
        "gds2_us": gds2 * 1e6,
        "cgs_pf": params["cgs"] * 1e12,
        "cgd_pf": cgd * 1e12,
        "pass_fit_rms_pct": device["pass_rms_error"] * 100,
        "comp_fit_rms_pct": comp["rms_error"] * 100,
        "divider_ratio": op["divider_fb"] / op["vout"],
        "fb_pole_mhz": 1e-6 / (2 * np.pi * divider["rtop"] * divider["rbottom"] / (divider["rtop"] + divider["rbottom"]) * (divider["cfb"] + amplifier["cin"])),
        "cload_pf": cload * 1e12,
        "vout_v": op["vout"],
    }
    return params, records


# MODEL RUNS


def compile_model(folder: Path, source: Path = SOURCE) -> Path:
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{MODULE}.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {source}:\n{(result.stdout + result.stderr)[-2000:]}")
    return target


def run_model(bench: str, folder: Path, osdi: Path, params: dict[str, float], vdd: float, temp: float, name: str = "") -> str:
    """Run benches/BENCH.sp on the compiled module with a card of params, as NAME."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = name or bench
    card = folder / f"{name}.card.spice"
    card.write_text(f".temp {temp:g}\n.param vdd={vdd:g}\n" + model_card(params))
    deck_path = BENCHES / f"{bench}.sp"
    title, circuit, control = acbench.split_deck(deck_path.read_text())
    circuit = acbench.own_cells(circuit, deck_path.parent, set())
    deck = "\n".join(
        [title, ".control", f"pre_osdi {osdi}", ".endc", f".include {card}", circuit.strip(), control, ".end", ""]
    )
    log = kit.run_deck(deck, folder, name)
    if re.search(r"out of bounds|unknown (model|parameter)|no such (model|device)", log, re.I):
        raise ModelError(f"{bench}: the simulator refused the model card:\n{log[-2000:]}")
    return log


def figures(bench: str, path: Path, what: str) -> dict[str, float]:
    try:
        return measure.figures(bench, measure.read_wrdata(path))
    except measure.MeasureError as error:
        raise ModelError(f"{what}: {error}") from None


def model_dropout(folder: Path) -> float:
    try:
        data = measure.read_wrdata(folder / "model_dropout.dat")
        top = measure.pick(data, ("vout",))[0][0]
    except measure.MeasureError as error:
        raise ModelError(f"model dropout: {error}") from None
    if not SANE_VOUT[0] < top < SANE_VOUT[1]:
        raise ModelError(f"model dropout: vout {top:.4g} V at the top of the sweep, not regulating")
    return figures("dropout", folder / "model_dropout.dat", "model dropout")["dropout_mv"]


def model_figures(folder: Path, params: dict[str, float], vdd: float, temp: float, vout: float) -> dict[str, float]:
    """Loop, supply rejection and dropout of the module; its operating point must
    be the transistors' own, vout."""
    folder = folder.resolve()
    osdi = compile_model(folder)
    log = run_model("model_loop", folder, osdi, params, vdd, temp)
    settled = echoed(log, "vout")
    if abs(settled - vout) > VOUT_MATCH:
        raise ModelError(f"the model settles at {settled:.5g} V, the transistors at {vout:.5g} V")
    loop = figures("loop", folder / "model_loop.dat", "model loop")
    psrr = figures("psrr", folder / "model_psrr.dat", "model supply rejection")
    run_model("model_dropout", folder, osdi, params, vdd, temp)
    dropout = model_dropout(folder)

    # The same sweep without the re-arm gives the pass device's own limit.
    run_model("model_dropout", folder, osdi, {**params, "gclamp": 0.0}, vdd, temp, "model_dropout_pass")
    return {**loop, **psrr, "dropout_mv": dropout, "pass_dropout_mv": model_dropout(folder)}


# TRANSISTOR RUNS


def run_dropout(folder: Path, header: Path, netlist: Path, code: int) -> dict[str, float]:
    deck_path = BENCHES / "dropout.sp"
    title, circuit, control = acbench.split_deck(deck_path.read_text())
    given = acbench.netlist_cells(netlist)
    circuit = acbench.own_cells(acbench.set_params(circuit, {"rz": str(code)}), deck_path.parent, given)
    acbench.run_composed(title, header, netlist, circuit, control, folder, "dropout")
    return figures("dropout", folder / "dropout.dat", "dropout")


def transistor_figures(folder: Path, header: Path, netlist: Path, code: int) -> dict[str, float]:
    acbench.run_bench("loop", folder / "loop", header, netlist, {"iload": LOAD, "rz": str(code)})
    loop = figures("loop", folder / "loop" / "loop.dat", "loop")
    acbench.run_bench("psrr", folder / "psrr", header, netlist, {"rz": str(code)})
    psrr = figures("psrr", folder / "psrr" / "psrr.dat", "supply rejection")
    dropout = run_dropout(folder / "dropout", header, netlist, code)
    return {**loop, **psrr, **dropout}


# THE BENCH


def run(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    folder, header, netlist = folder.resolve(), header.resolve(), netlist.resolve()
    (folder / "trim").mkdir(parents=True, exist_ok=True)
    try:
        code, replica = tester.trimmed_rz(folder / "trim", header, netlist)
    except tester.TesterError as error:
        raise ModelError(f"trim: {error}") from None
    transistors = transistor_figures(folder, header, netlist, code)
    params, records = characterise(folder / "blocks", header, netlist, folder / "loop" / "settled.ic", code)
    vdd, temp = header_values(header.read_text())
    model = model_figures(folder / "model", params, vdd, temp, records["vout_v"])

    result = {
        "pm_deg": transistors["pm_deg"],
        "model_pm_deg": model["pm_deg"],
        "pm_error_deg": abs(model["pm_deg"] - transistors["pm_deg"]),
        "ugf_hz": transistors["ugf_hz"],
        "model_ugf_hz": model["ugf_hz"],
        "dc_gain_db": transistors["dc_gain_db"],
        "model_dc_gain_db": model["dc_gain_db"],
        "dropout_mv": transistors["dropout_mv"],
        "model_dropout_mv": model["dropout_mv"],
        "model_pass_dropout_mv": model["pass_dropout_mv"],
        "psrr_dc_db": transistors["psrr_dc_db"],
        "model_psrr_dc_db": model["psrr_dc_db"],
        "psrr_100k_db": transistors["psrr_100k_db"],
        "model_psrr_100k_db": model["psrr_100k_db"],
        "rz_code": code,
        "replica_ohm": replica,
        **records,
    }
    for name, value in result.items():
        finite(value, name)
    return result


def main(argv: list[str] | None = None) -> int:
    if argv:
        print("usage: python3 -m rolvo.model", file=sys.stderr)
        return 2
    try:
        result = run(*kit.signoff_paths())
    except (ModelError, acbench.BenchError, RuntimeError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    kit.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

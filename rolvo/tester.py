"""Production trim of one die, and the sign-off bench that runs it.

    python3 -m rolvo.tester        (as the command bench trim)
"""

import math
import re
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from rolvo import acbench, kit
from rolvo.measure import MeasureError, pick, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"

TARGET = 1.2            # V
STEP = 0.005 * TARGET   # one VT code, 6 mV
VT_CODES = 16
VT_MID = 8
RZ_CODES = 8
RZ_MID = 3

# TRIM CONDITIONS
TRIM_TEMP = 27.0
TRIM_VIN = 1.8
TRIM_LOAD = "1m"
CHECK_TEMPS = (-40.0, 27.0, 105.0)
CHECK_VINS = (1.6, 1.8, 2.5, 3.3)

# REPLICA PROBE
FORCE = 100e-6          # A, the tester's forced current into RREP
REPLICA_NOMINAL = 3702.1  # ohm, four rppd units at res_typ and 27 C (one op)

# RZ TABLE
# Rz is (13 + code) dR and the replica is 16 dR of the same rppd, so a replica
# read as R gives dR = R/16 and Rz = (13 + code) R/16. Rz is nominal (the
# replica's nominal, 16 dR) at code 16 R0/R - 13, with R0 = REPLICA_NOMINAL,
# and the nearest code changes where that is a half: R = 16 R0/(13.5 + code).
# Code 7 holds Rz for rppd 20 % low (20 x 0.8/16 = 1.0) and code 0 for 23 %
# high (13 x 1.23/16 = 1.0).
#   replica R, ohm            code   Rz/R0 across the band
#   above 4387.7              0      from 0.963
#   4085.1 to 4387.7          1      0.966 to 1.037
#   3821.5 to 4085.1          2      0.968 to 1.034
#   3589.9 to 3821.5          3      0.970 to 1.032
#   3384.8 to 3589.9          4      0.971 to 1.030
#   3201.8 to 3384.8          5      0.973 to 1.029
#   3037.6 to 3201.8          6      0.974 to 1.027
#   below 3037.6              7      up to 1.026
RZ_FIXED = 13
RZ_REPLICA_UNITS = 16
RZ_BOUNDS = (4387.7, 4085.1, 3821.5, 3589.9, 3384.8, 3201.8, 3037.6)  # ohm, codes 0 to 6 lie above


class TesterError(RuntimeError):
    pass


def reading(value, what: str) -> float:
    """A tester reading as a finite float, or an error naming it."""
    if isinstance(value, bool):
        raise TesterError(f"{what}: reading {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TesterError(f"{what}: reading {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TesterError(f"{what}: reading {value!r} is not finite")
    return number


# RZ CODE


def rz_bounds(nominal: float = REPLICA_NOMINAL) -> list[float]:
    """Replica readings where the RZ code steps from c to c + 1, for c = 0 to 6."""
    return [RZ_REPLICA_UNITS * nominal / (RZ_FIXED + code + 0.5) for code in range(RZ_CODES - 1)]


def rz_code(replica_ohm) -> int:
    """RZ code from the table for a replica reading in ohms."""
    replica = reading(replica_ohm, "replica")
    if replica <= 0:
        raise TesterError(f"replica: reading {replica} ohm is not a resistance")
    for code, bound in enumerate(RZ_BOUNDS):
        if replica > bound:
            return code
    return RZ_CODES - 1


def replica_ohm(pin_volts) -> float:
    return reading(pin_volts, "RREP voltage") / FORCE


# VT SEARCH


@dataclass
class Trim:
    code: int
    vout: float
    flagged: bool
    readings: dict[int, float] = field(default_factory=dict)

    @property
    def residual(self) -> float:
        return self.vout - TARGET


def search_vt(measure: Callable[[int], float], target: float = TARGET) -> Trim:
    """Binary search for the crossing, then the codes either side of it.

    The search ends on the highest code whose output lies at or below the
    target. That code and the next are measured (each once) and the nearer
    to the target is kept. An end code more than half a step off is flagged,
    since the die lies outside the trim range.
    """
    readings: dict[int, float] = {}

    def read(code: int) -> float:
        if code not in readings:
            readings[code] = reading(measure(code), f"VOUT at VT {code}")
        return readings[code]

    low, high = 0, VT_CODES - 1
    while low < high:
        middle = (low + high + 1) // 2
        if read(middle) <= target:
            low = middle
        else:
            high = middle - 1

    candidates = [low] + ([low + 1] if low + 1 < VT_CODES else [])
    code = min(candidates, key=lambda each: (abs(read(each) - target), each))
    vout = read(code)
    flagged = code in (0, VT_CODES - 1) and abs(vout - target) > STEP / 2
    return Trim(code, vout, flagged, readings)


# THE INSTRUMENT
# Each measurement is one ngspice run of the trim deck through the sign-off
# header and netlist. The die is started once at 27 C, from a DC operating
# point with the holds of benches/regulating.inc (or by a transient power-up
# where that is refused), and every later run starts its operating point from
# node voltages of the regulating state, because the bias has a zero-current
# state and the clamp a latch. Node voltages from another temperature do not
# serve: at -40 C from 27 C the operating point falls back to a transient one.
# The other check temperatures are therefore reached by a DC sweep of
# temperature from the trimmed die at 27 C, which follows the regulating state,
# and that sweep's last point gives their node voltages.

# At 27 C the slowest dies release the clamp about 60 us into the power-up and
# settle within 0.1 mV 10 us later.
SETTLE = """.control
tran 100n 120u 0 500n
wrnodev settled.ic
let last = v(vout)[length(v(vout)) - 1]
echo vout = $&last
.endc
"""
# Some mismatched dies stopped a power-up at -40 C with "timestep too small"
# near the clamp's release when steps could reach 500 ns. A power-up that stops
# so is run again with steps of at most 100 ns, as the other benches take them.
SETTLE_FINE = SETTLE.replace("tran 100n 120u 0 500n", "tran 50n 120u 0 100n")
MEASURE = """.control
op
echo vout = $&v(vout)
echo fb = $&v(xdut.fb)
echo vref = $&v(vref)
.endc
"""
SWEEP = """.control
set wr_singlescale
set wr_vecnames
dc Vin 1.8 1.6 -0.02
let vout = v(vout)
wrdata {name}_down.dat vout
dc Vin 1.8 3.3 0.1
let vout = v(vout)
wrdata {name}_up.dat vout
.endc
"""
# Steps of 5 C left the regulating state of a fast_hot die between -30 and
# -35 C, where steps of 1 C held it.
TEMP_STEP = 1.0  # C
TEMPERATURE_SWEEP = """dc temp {start:g} {stop:g} {step:g}
wrnodev {ic}
"""
REPLICA = """.control
op
echo rrep = $&v(rrep)
.endc
"""
SANE_VOUT = (1.1, 1.3)  # V, outside it the die is not regulating
ECHO = re.compile(r"^(\w+) = (.+)$", re.M)


def with_temp(header: str, temp: float) -> str:
    """The header at another temperature; it must have exactly one .temp line."""
    lines = header.splitlines()
    found = [number for number, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise TesterError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def echoed(log: str, name: str) -> list[float]:
    values = [match.group(2) for match in ECHO.finditer(log) if match.group(1) == name]
    if len(values) != 1:
        raise TesterError(f"the run printed {name} {len(values)} times, not once")
    numbers = []
    for word in values[0].split():
        numbers.append(reading(word, name))
    if not numbers:
        raise TesterError(f"the run printed no value for {name}")
    return numbers


class Die:
    """One die on the tester: its circuit at the corner and mismatch draw of the header."""

    def __init__(self, folder: Path, header: Path, netlist: Path):
        self.folder = folder.resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header.read_text()
        self.netlist = netlist.resolve()
        title, circuit, _ = acbench.split_deck(DECK.read_text())
        self.title = title
        self.circuit = circuit
        self.given = acbench.netlist_cells(netlist)
        self.runs = 0
        self.nodesets: dict[float, str] = {}

    def simulate(self, name: str, control: str, temp: float, params: dict[str, str], dcstart: int = 0) -> str:
        header = self.folder / f"{name}.header.spice"
        header.write_text(with_temp(self.header, temp))
        values = {**params, "dcstart": str(dcstart)}
        circuit = acbench.own_cells(acbench.set_params(self.circuit, values), DECK.parent, self.given)
        circuit += acbench.regulating_state(circuit) + self.nodesets.get(temp, "")
        self.runs += 1
        return acbench.run_composed(self.title, header, self.netlist, circuit, control, self.folder, name)

    def run(self, name: str, control: str, temp: float, params: dict[str, str]) -> str:
        log = self.simulate(name, control, temp, params)
        acbench.refuse_transient_op(log, name)
        return log

    def read_replica(self) -> float:
        """RREP at 27 C, read before the die is powered, so the operating point needs no help."""
        params = {"vt": str(VT_MID), "rz": str(RZ_MID), "vin": "0", "iload": TRIM_LOAD}
        log = self.run("replica", REPLICA, TRIM_TEMP, params)
        return replica_ohm(echoed(log, "rrep")[0])

    def power_up(self, vt: int, rz: int, temp: float, vin: float) -> None:
        params = {"vt": str(vt), "rz": str(rz), "vin": str(vin), "iload": TRIM_LOAD}
        ic = self.folder / "settled.ic"
        ic.unlink(missing_ok=True)
        self.nodesets.pop(temp, None)
        try:
            self.dc_start(temp, params)
        except RuntimeError as error:
            print(f"trim: {error} at {temp:g} C, so the die powers up", file=sys.stderr)
            ic.unlink(missing_ok=True)
            log = acbench.settle_with_retry(lambda name, control: self.run(name, control, temp, params),
                                            f"settle_{temp:g}", SETTLE, SETTLE_FINE)
            sane(echoed(log, "vout")[0], f"after power-up at {temp:g} C")
        if not ic.exists():
            raise TesterError("the power-up run wrote no settled.ic")
        self.nodesets[temp] = "\n" + acbench.nodesets(ic.rename(self.folder / f"settled_{temp:g}.ic").read_text())

    def dc_start(self, temp: float, params: dict[str, str]) -> None:
        """The regulating state from a DC operating point; raises where it is refused."""
        circuit = acbench.own_cells(acbench.set_params(self.circuit, params), DECK.parent, self.given)
        log = self.simulate(f"start_{temp:g}", acbench.dc_start_control(circuit), temp, params, dcstart=1)
        acbench.refuse_dc_start(acbench.printed(log, acbench.STATE))

    def measure(self, vt: int, rz: int) -> dict[str, float]:
        params = {"vt": str(vt), "rz": str(rz), "vin": str(TRIM_VIN), "iload": TRIM_LOAD}
        log = self.run(f"vt{vt}_rz{rz}", MEASURE, TRIM_TEMP, params)
        values = {name: echoed(log, name)[0] for name in ("vout", "fb", "vref")}
        sane(values["vout"], f"at VT {vt}")
        return values

    def sweep(self, vt: int, rz: int, temp: float, then: str = "") -> dict[float, float]:
        """VOUT at the checked supplies, from one DC sweep of VIN at one temperature.

        Both sweeps start from 1.8 V, where the node voltages were taken. An
        operating point from them at another supply falls back to a transient
        one. The control lines in then run after the sweeps.
        """
        if temp not in self.nodesets:
            raise TesterError(f"no node voltages of the regulating die at {temp:g} C")
        name = f"check_{temp:g}"
        params = {"vt": str(vt), "rz": str(rz), "vin": str(TRIM_VIN), "iload": TRIM_LOAD}
        control = SWEEP.replace("{name}", name).replace(".endc", then + ".endc")
        self.run(name, control, temp, params)
        vin, vout = [], []
        for part in ("down", "up"):
            try:
                data = read_wrdata(self.folder / f"{name}_{part}.dat")
                supplies, outputs = pick(data, ("v-sweep", "vout"))
            except MeasureError as error:
                raise TesterError(f"{name}: {error}") from None
            vin += list(supplies)
            vout += list(outputs)
        return supply_points(vin, vout, f"{temp:g} C")

    def check(self, vt: int, rz: int) -> dict[float, dict[float, float]]:
        """VOUT at every checked temperature and supply with the trimmed codes.

        The run at 27 C also sweeps the temperature to each other check
        temperature, whose runs start from the node voltages so reached. If
        that run needed stepping, it is run again without the temperature
        sweeps and the die is powered up at each other temperature instead.
        """
        if TRIM_TEMP not in self.nodesets:
            self.power_up(vt, rz, TRIM_TEMP, TRIM_VIN)
        others = [temp for temp in CHECK_TEMPS if temp != TRIM_TEMP]
        files = {temp: self.folder / f"reached_{temp:g}.ic" for temp in others}
        for ic in files.values():
            ic.unlink(missing_ok=True)
        sweeps = "".join(temperature_sweep(temp, files[temp].name) for temp in others)
        try:
            found = {TRIM_TEMP: self.sweep(vt, rz, TRIM_TEMP, sweeps)}
            reached = True
        except acbench.BenchError as error:
            print(f"trim: {error}, so the die is powered up at each temperature", file=sys.stderr)
            found = {TRIM_TEMP: self.sweep(vt, rz, TRIM_TEMP)}
            reached = False

        for temp in others:
            if not reached:
                self.power_up(vt, rz, temp, TRIM_VIN)
            elif files[temp].exists():
                self.nodesets[temp] = "\n" + acbench.nodesets(files[temp].read_text())
            else:
                raise TesterError(f"the temperature sweep to {temp:g} C wrote no node voltages")
            found[temp] = self.sweep(vt, rz, temp)
        return found


def temperature_sweep(temp: float, ic: str) -> str:
    """Control lines that sweep the temperature from 27 C to temp and write the last point's node voltages."""
    step = TEMP_STEP if temp > TRIM_TEMP else -TEMP_STEP
    return TEMPERATURE_SWEEP.format(start=TRIM_TEMP, stop=temp, step=step, ic=ic)


def supply_points(vin: list[float], vout: list[float], where: str) -> dict[float, float]:
    if len(vin) != len(vout):
        raise TesterError(f"{where}: {len(vin)} supplies against {len(vout)} outputs")
    found = {}
    for supply in CHECK_VINS:
        near = [index for index, value in enumerate(vin) if abs(value - supply) < 1e-6]
        if not near:
            raise TesterError(f"{where}: the sweep has no point at VIN {supply} V")
        found[supply] = vout[near[0]]
        sane(found[supply], f"{where}, VIN {supply} V")
    return found


def span(outputs: list[float]) -> tuple[float, float]:
    if not outputs:
        raise TesterError("no output was read")
    return min(outputs), max(outputs)


def sane(vout: float, where: str) -> None:
    if not SANE_VOUT[0] < vout < SANE_VOUT[1]:
        raise TesterError(f"VOUT {vout:.4f} V {where}: the die is not regulating")


# THE BENCH


def trimmed_rz(folder: Path, header: Path, netlist: Path) -> tuple[int, float]:
    """The RZ code that the tester sets on this die, with its replica reading."""
    replica = Die(folder, header, netlist).read_replica()
    return rz_code(replica), replica


def trim_die(die: Die) -> dict[str, float]:
    replica = die.read_replica()
    rz = rz_code(replica)

    # Rz carries no DC current, so the output at mid VT is the untrimmed one
    # whatever the RZ code.
    die.power_up(VT_MID, rz, TRIM_TEMP, TRIM_VIN)
    first = die.measure(VT_MID, rz)
    untrimmed = first["vout"]

    def measure(code: int) -> float:
        if code == VT_MID:
            return untrimmed
        return die.measure(code, rz)["vout"]

    trim = search_vt(measure)
    outputs = [vout for points in die.check(trim.code, rz).values() for vout in points.values()]
    lowest, highest = span(outputs)
    return {
        "vout_min": lowest,
        "vout_max": highest,
        "vout_untrimmed": untrimmed,
        "offset_mv": (first["fb"] - first["vref"]) * 1e3,
        "ratio": first["vout"] / first["fb"],
        "replica_ohm": replica,
        "rz_code": rz,
        "vt_code": trim.code,
        "residual_mv": trim.residual * 1e3,
        "end_flag": int(trim.flagged),
        "simulations": die.runs,
    }


def main(argv: list[str] | None = None) -> int:
    try:
        figures = trim_die(Die(*kit.signoff_paths()))
    except (TesterError, acbench.BenchError, RuntimeError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    kit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

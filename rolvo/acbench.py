"""Small-signal benches whose operating point comes from the regulating state.

The regulator's bias has a zero-current state and its clamp lets go only after
a delay, so a plain DC solve of the closed loop can fail or land off regulation.
Each bench therefore runs its deck twice in the run folder: first a DC start
with the holds of benches/regulating.inc (or, where that is refused, a
transient from a supply ramp until everything has settled), whose node voltages
are kept, then the deck's own analyses with those voltages as nodesets.

    python3 -m rolvo.acbench loop        (as a sign-off command bench)
"""

import math
import os
import re
import sys
from pathlib import Path

from rolvo import kit, measure

ROOT = Path(__file__).resolve().parent.parent
# 250 us settles every corner and mismatch sample (150 us left 4 of 8 schematic
# samples at slow_cold short of their operating point). Steps of up to 500 ns
# rather than 100 ns gave the same figures in every loop, psrr and model run at
# the three corners, for about a third less CPU. In 3 of 30 mismatch samples of
# the drawn core they stopped at the clamp's release with "timestep too
# small", and such a settle runs once more in steps of up to 100 ns.
SETTLE = """.control
tran 100n 250u 0 500n
wrnodev settled.ic
.endc
"""
SETTLE_FINE = SETTLE.replace("tran 100n 250u 0 500n", "tran 20n 250u 0 100n")
TIMESTEP = "Timestep too small"

# DC START
# The operating point takes source stepping with the holds of regulating.inc,
# as the transient decks do, and falls back to a transient that starts from zero
# over 1 us, which the tracer dcop then reads as 0 V. It is a transient's
# operating point, with the deck's dcstart=1 setting VIN at t = 0: a plain `op`
# from the same nodesets and holds stopped in source stepping at slow_cold,
# 10 mA, where the transient's converged.
REGULATING = ROOT / "benches" / "regulating.inc"
DC_START = """.control
optran 1 0 1 10n 2u 1u
tran 1n 1n 0 1n
wrnodev settled.ic
let dcop_0 = v(dcop)[0]
let vin_0 = v(vin)[0]
let vout_0 = v(vout)[0]
let gate_0 = v({gate})[0]
let nbias_0 = v({nbias})[0]
echo dcop = $&dcop_0
echo vin = $&vin_0
echo vout = $&vout_0
echo gate = $&gate_0
echo nbias = $&nbias_0
.endc
"""
STATE = ("dcop", "vin", "vout", "gate", "nbias")
VOUT_BAND = 0.05   # V about 1.200 V
GATE_BELOW_VIN = 0.1  # V, the clamp holds the gate at VIN
NBIAS_RUNNING = 0.35  # V, about 0.5 to 0.7 V with the bias on
INSTANCE = re.compile(r"^\s*(x\S*)\s+(.*\S)\s*$", re.I)
CORE_GATE_PORT = 4  # vin vss vref fb gate ...
INCLUDE = re.compile(r"^\s*\.inc\w*(?:\s+(.*?))?\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
MAX_INCLUDE_DEPTH = 20
TRIMMED_RZ = ("loop",)


class BenchError(RuntimeError):
    pass


def split_deck(text: str) -> tuple[str, str, str]:
    """Title line, circuit lines and the control block of a plain deck."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    title, body = lines[0], "\n".join(lines[1:])
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", body, flags=re.M | re.S)
    if not match:
        raise BenchError("deck has no .control block")
    circuit = body[: match.start()] + body[match.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.M)
    return title, circuit, match.group(0)


def set_params(circuit: str, values: dict[str, str]) -> str:
    """Replace NAME=VALUE on the deck's .param lines; every name must be there."""
    missing = set(values)

    def replace(match: re.Match) -> str:
        line = match.group(0)
        for name, value in values.items():
            line, count = re.subn(
                rf"\b{re.escape(name)}=\S+", lambda _: f"{name}={value}", line
            )
            if count:
                missing.discard(name)
        return line

    circuit = re.sub(r"^\.param .*$", replace, circuit, flags=re.M)
    if missing:
        raise BenchError(f"deck has no .param for {', '.join(sorted(missing))}")
    return circuit


# SUBCIRCUITS AND INCLUDES


def include_path(line: str, folder: Path) -> Path | None:
    """The file that an .include line names, relative to the including file's folder."""
    match = INCLUDE.match(line)
    if not match:
        return None
    target = (match.group(1) or "").strip()
    if target[:1] in ("'", '"'):
        target = target[1:].split(target[0], 1)[0]
    else:
        target = target.split()[0] if target else ""
    if not target:
        raise BenchError(f"include without a file name: {line.strip()}")
    return (folder / target).resolve()


def read_spice(path: Path, by: Path | None, depth: int) -> str:
    if depth > MAX_INCLUDE_DEPTH:
        raise BenchError(f"{path}: includes nested over {MAX_INCLUDE_DEPTH} deep")
    try:
        return path.read_text(errors="replace")
    except OSError:
        raise BenchError(f"{path}: no such file" + (f", included by {by}" if by else "")) from None


def walk(path: Path, text: str | None = None, by: Path | None = None, depth: int = 0):
    """Every line with the file it comes from and whether it lies in a .control
    block, in the order ngspice reads them; includes are followed outside
    .control blocks."""
    if text is None:
        text = read_spice(path, by, depth)
    control = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        included = None if control else include_path(line, path.parent)
        if included:
            yield from walk(included, by=path, depth=depth + 1)
        else:
            yield line, path, control


def subckts(lines) -> list[tuple[str, Path]]:
    """Every .subckt name among walked lines, with its file."""
    found = []
    for line, source, control in lines:
        match = None if control else SUBCKT.match(line)
        if match:
            found.append((match.group(1), source))
    return found


def subckt_sources(path: Path, text: str | None = None) -> list[tuple[str, Path]]:
    """Every .subckt name with the file that defines it, in the order ngspice reads them."""
    return subckts(walk(path, text))


def check_subckts(deck: str, path: Path) -> None:
    """Refuse a deck that defines a subcircuit twice, since ngspice keeps one silently.

    Names are compared without case, as ngspice compares them. The title line is
    not read.
    """
    first = {}
    for name, source in subckt_sources(path, deck.partition("\n")[2]):
        key = name.lower()
        if key in first:
            raise BenchError(f"subcircuit {name} is defined twice, in {first[key]} and in {source}")
        first[key] = source


def drop_subckts(lines: list[str], names: set[str]) -> list[str]:
    kept = []
    depth = 0
    for line in lines:
        if depth:
            if SUBCKT.match(line):
                depth += 1
            elif ENDS.match(line):
                depth -= 1
            continue
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            depth = 1
            continue
        kept.append(line)
    if depth:
        raise BenchError("a .subckt has no .ends")
    return kept


def own_cells(circuit: str, deck_folder: Path, given: set[str]) -> str:
    """The bench's circuit with absolute includes, less the cells that the netlist gives.

    An include that brings any given cell is replaced by its text with every
    include followed and the given cells left out, which keeps the top level
    (rolvo) that the netlist lacks.
    """
    lines = []
    for line in circuit.splitlines():
        included = include_path(line, deck_folder)
        if not included:
            lines.append(line)
            continue
        walked = list(walk(included))
        names = {name.lower() for name, _ in subckts(walked)}
        if names & given:
            kept = drop_subckts([text for text, _, _ in walked], given)
            lines.append(f"* {included}, less the cells of the netlist")
            lines += [text for text in kept if text.strip() and not text.lstrip().startswith("*")]
        else:
            lines.append(f".include {included}")
    return "\n".join(lines) + "\n"


def nodesets(ic_text: str) -> str:
    """.ic lines written by wrnodev, turned into .nodeset lines."""
    lines = []
    for line in ic_text.splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"unreadable node voltage: {line.strip()}")
        lines.append(f".nodeset v({match.group(1)})={value:.6g}")
    if not lines:
        raise BenchError("the settling run wrote no node voltages")
    return "\n".join(lines) + "\n"


def compose(title: str, header: Path, netlist: Path, circuit: str, tail: str) -> str:
    return "\n".join(
        [title, f".include {header}", f".include {netlist}", circuit.strip(), tail, ".end", ""]
    )


def netlist_cells(netlist: Path) -> set[str]:
    """Lower-case names of the cells that the sign-off netlist gives."""
    return {name.lower() for name, _ in subckt_sources(netlist)}


# RUN


def run_composed(title: str, header: Path, netlist: Path, circuit: str, tail: str, folder: Path, name: str) -> str:
    """Compose a deck on the sign-off header and netlist, refuse it if it defines
    a subcircuit twice, and run it in folder as NAME.sp; returns the log."""
    deck = compose(title, header, netlist, circuit, tail)
    check_subckts(deck, folder / f"{name}.sp")
    return kit.run_deck(deck, folder, name)


def refuse_transient_op(log: str, what: str) -> None:
    """A run from settled nodesets whose operating point fell back to stepping
    or to a transient one has left bistable nodes unsettled."""
    if "Transient op" in log or "stepping" in log:
        raise BenchError(f"{what}: the operating point did not converge from the settled nodesets")


# REGULATING STATE


def core_place(circuit: str) -> tuple[str, str]:
    """Prefix of the core's inner nets and the gate's node, where the circuit
    places rolvo_core at its top level or inside one top-level instance."""
    top, inside, current = [], {}, None
    for line in circuit.splitlines():
        if SUBCKT.match(line):
            current = SUBCKT.match(line).group(1).lower()
            inside[current] = []
        elif ENDS.match(line):
            current = None
        elif match := INSTANCE.match(line):
            words = match.group(2).split()
            entry = (match.group(1).lower(), words[:-1], words[-1].lower())
            (inside[current] if current else top).append(entry)
    for name, nodes, cell in top:
        if cell == "rolvo_core":
            return f"{name}.", nodes[CORE_GATE_PORT]
    for name, _, cell in top:
        for inner, nodes, leaf in inside.get(cell, []):
            if leaf == "rolvo_core":
                return f"{name}.{inner}.", f"{name}.{nodes[CORE_GATE_PORT]}"
    raise BenchError("the circuit places no rolvo_core at its top level or one level down")


def regulating_state(circuit: str) -> str:
    """benches/regulating.inc for the core as the circuit places it; the deck
    gives .param dcstart."""
    prefix, _ = core_place(circuit)
    return "\n" + REGULATING.read_text().replace("xdut.xcore.", prefix)


def dc_start_control(circuit: str) -> str:
    prefix, gate = core_place(circuit)
    return DC_START.replace("{gate}", gate).replace("{nbias}", f"{prefix}nbias")


def refuse_dc_start(values: dict[str, float]) -> None:
    """A DC start must be a DC operating point, not ngspice's transient one (the
    tracer dcop stays near 0 V), and the die must regulate there."""
    missing = [name for name in STATE if name not in values]
    if missing:
        raise BenchError(f"the DC start printed no {', '.join(missing)}")
    if not values["dcop"] > 0.5:
        raise BenchError("the DC start fell back to a transient operating point")
    if not abs(values["vout"] - 1.2) < VOUT_BAND:
        raise BenchError(f"the DC start is not regulating: vout = {values['vout']:.4g} V")
    if not values["vin"] - values["gate"] > GATE_BELOW_VIN:
        raise BenchError(f"the DC start is not regulating: the gate sits at VIN ({values['gate']:.4g} V)")
    if not values["nbias"] > NBIAS_RUNNING:
        raise BenchError(f"the DC start is not regulating: the bias is off (nbias = {values['nbias']:.4g} V)")


def printed(log: str, names) -> dict[str, float]:
    """The values of NAME = NUMBER lines of a log, for the names given."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", log, flags=re.M)
        if match:
            try:
                values[name] = float(match.group(1))
            except ValueError:
                continue
            if not math.isfinite(values[name]):
                del values[name]
    return values


def settle_with_retry(run, name: str, coarse: str, fine: str) -> str:
    """run(name, coarse), and if ngspice stopped it on the time step,
    run(name + "_fine", fine) in its place; returns the log of the run kept."""
    try:
        return run(name, coarse)
    except RuntimeError as error:
        if TIMESTEP not in str(error):
            raise
        return run(f"{name}_fine", fine)


def run_bench(bench: str, folder: Path, header: Path, netlist: Path, params: dict) -> None:
    deck_path = ROOT / "benches" / f"{bench}.sp"
    title, circuit, control = split_deck(deck_path.read_text())
    circuit = own_cells(set_params(circuit, params), deck_path.parent, netlist_cells(netlist))

    ic_file = folder / "settled.ic"

    def simulate(name: str, control: str, dcstart: int) -> str:
        ic_file.unlink(missing_ok=True)
        held = set_params(circuit, {"dcstart": str(dcstart)}) + regulating_state(circuit)
        return run_composed(title, header, netlist, held, control, folder, name)

    try:
        log = simulate("dc_start", dc_start_control(circuit), 1)
        refuse_dc_start(printed(log, STATE))
    except RuntimeError as error:
        print(f"acbench {bench}: {error}, so the die powers up", file=sys.stderr)
        settle_with_retry(lambda name, control: simulate(name, control, 0), "settle", SETTLE, SETTLE_FINE)
    if not ic_file.exists():
        raise BenchError("the settling run wrote no settled.ic")

    circuit += regulating_state(circuit) + "\n" + nodesets(ic_file.read_text())
    log = run_composed(title, header, netlist, circuit, control, folder, "small_signal")
    refuse_transient_op(log, bench)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m rolvo.acbench BENCH", file=sys.stderr)
        return 2
    bench = args[0]
    try:
        folder, header, netlist = kit.signoff_paths()
    except RuntimeError as error:
        print(f"acbench {bench}: {error}", file=sys.stderr)
        return 1
    params = {}
    for name in ("iload", "vt", "rz"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            params[name] = value

    # The loop runs with Rz as the tester trims it, unless a run sets the code.
    # Imported here because the tester builds its decks with this module.
    from rolvo import tester

    trimmed = {}
    try:
        if bench in TRIMMED_RZ and "rz" not in params:
            code, replica = tester.trimmed_rz(folder, header, netlist)
            params["rz"] = str(code)
            trimmed = {"rz_code": code, "replica_ohm": replica}
        run_bench(bench, folder, header, netlist, params)
    except (BenchError, tester.TesterError, RuntimeError, OSError) as error:
        print(f"acbench {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in trimmed.items():
        print(f"{name} = {value:.6g}")
    return measure.main([bench, "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())

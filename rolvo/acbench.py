"""Small-signal benches whose operating point comes from a settled power-up.

The regulator's bias has a zero-current state and its clamp lets go only after
a delay, so a plain DC solve of the closed loop can fail or land off regulation.
Each bench therefore runs its deck twice in the run folder: first a transient
from a supply ramp until everything has settled, whose node voltages are kept,
then the deck's own analyses with those voltages as nodesets.

    python3 -m rolvo.acbench loop        (as a sign-off command bench)
"""

import math
import os
import re
import sys
from pathlib import Path

from rolvo import kit, measure

ROOT = Path(__file__).resolve().parent.parent
SETTLE = """.control
tran 20n 250u 0 100n
wrnodev settled.ic
.endc
"""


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


def absolute_includes(circuit: str, deck_folder: Path) -> str:
    def replace(match: re.Match) -> str:
        path = (deck_folder / match.group(1)).resolve()
        return f".include {path}"

    return re.sub(r"^\.include[ \t]+(\S+)[ \t]*$", replace, circuit, flags=re.M)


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


def run_bench(bench: str, folder: Path, header: Path, netlist: Path, params: dict) -> None:
    deck_path = ROOT / "benches" / f"{bench}.sp"
    title, circuit, control = split_deck(deck_path.read_text())
    circuit = absolute_includes(set_params(circuit, params), deck_path.parent)

    settle = compose(title, header, netlist, circuit, SETTLE)
    ic_file = folder / "settled.ic"
    ic_file.unlink(missing_ok=True)
    kit.run_deck(settle, folder, "settle")
    if not ic_file.exists():
        raise BenchError("the settling run wrote no settled.ic")

    small_signal = compose(title, header, netlist, circuit + "\n" + nodesets(ic_file.read_text()), control)
    log = kit.run_deck(small_signal, folder, "small_signal")
    if "Transient op" in log or "stepping" in log:
        raise BenchError("the operating point did not converge from the settled nodesets")


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m rolvo.acbench BENCH", file=sys.stderr)
        return 2
    bench = args[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"acbench {bench}: {missing} is not set", file=sys.stderr)
        return 1
    params = {}
    for name in ("iload", "vt", "rz"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            params[name] = value
    try:
        run_bench(bench, folder, header, netlist, params)
    except (BenchError, RuntimeError, OSError) as error:
        print(f"acbench {bench}: {error}", file=sys.stderr)
        return 1
    return measure.main([bench, "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())

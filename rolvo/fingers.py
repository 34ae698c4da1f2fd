"""Parallel fingers of a flat extracted netlist merged into one device each.

    python3 -m rolvo.fingers IN OUT

Magic lists every finger of a transistor as a device of its own, so the drawn
core simulates as about 500 transistors where its schematic has 190, and the
kit's model is evaluated for each one. With capacitance-only extraction the
fingers of one device share all four nets, so they are merged exactly:

- Fingers with the same model, gate, bulk, drain and source (in either
  order), width, length and other parameters become one device with m equal
  to their count. Its as, ad, ps and pd are their sums (each finger oriented
  to the first) divided by m, because the model multiplies every current and
  charge by m, junctions included. The kit's mismatch draw scales with
  1/sqrt(m w l), as it does for the schematic's own multi-finger device.
- A device with all four terminals on one net (a dummy tied off) carries no
  current or charge, and is left out.
- Every other line (capacitors, resistors, MIMs, the subcircuit lines) is
  kept as it is, so all of Magic's capacitance stays.
"""

import sys
from pathlib import Path

from rolvo.datasheet import si_value

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("as", "ad", "ps", "pd")


class NetlistError(ValueError):
    pass


def number(text: str) -> float:
    """A SPICE number with an optional scale suffix (3.4p, 10u, 1.2meg)."""
    try:
        return si_value(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def joined(text: str) -> list[str]:
    """Lines with their '+' continuations joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line: str) -> dict | None:
    """A transistor line as name, nets, model and parameters; None for other lines."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][:1] in "xX" or tokens[5] not in MOS_MODELS:
        return None
    params: dict[str, str] = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{tokens[0]}: unparsed token {token!r}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{tokens[0]}: no {key}")
    return {"name": tokens[0], "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
            "model": tokens[5], "params": params}


def merge_key(device: dict) -> tuple:
    rest = tuple(sorted((k, v) for k, v in device["params"].items() if k not in GEOMETRY + ("m",)))
    return (device["model"], device["g"], device["b"], tuple(sorted((device["d"], device["s"]))), rest)


def merged_line(group: list[dict]) -> str:
    first = group[0]
    count = 0.0
    sums = dict.fromkeys(GEOMETRY, 0.0)
    for device in group:
        m = number(device["params"].get("m", "1"))
        geometry = {k: number(device["params"].get(k, "0")) for k in GEOMETRY}
        if len(group) > 1 and (geometry["as"] == 0 or geometry["ad"] == 0):
            # as = 0 makes the kit compute junctions from w and ng, which a sum cannot keep
            raise NetlistError(f"{first['name']}: a finger without as or ad cannot be merged")
        if device["d"] != first["d"]:  # the same finger seen from its other side
            geometry["as"], geometry["ad"] = geometry["ad"], geometry["as"]
            geometry["ps"], geometry["pd"] = geometry["pd"], geometry["ps"]
        for key in GEOMETRY:
            sums[key] += m * geometry[key]
        count += m
    params = {k: v for k, v in first["params"].items() if k not in GEOMETRY + ("m",)}
    words = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
    words += [f"{k}={sums[k] / count:.9g}" for k in ("ad", "pd", "as", "ps")]
    words += [f"{k}={v}" for k, v in params.items()]
    words.append(f"m={count:g}")
    return " ".join(words)


def merge(text: str) -> tuple[str, dict]:
    """The netlist with parallel fingers merged, and counts of what was done."""
    lines = joined(text)
    groups: dict[tuple, list[dict]] = {}
    slots: list = []  # a kept line, or the key of a group at its first finger's place
    dropped = 0
    devices = 0
    for line in lines:
        device = parse_mos(line)
        if device is None:
            slots.append(line)
            continue
        devices += 1
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dropped += 1
            continue
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)
    out = [slot if isinstance(slot, str) else merged_line(groups[slot]) for slot in slots]
    counts = {"devices": devices, "dropped": dropped, "merged": len(groups)}
    return "\n".join(out) + "\n", counts


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise NetlistError(f"{source}: no subcircuit")
    result, counts = merge(text)
    if counts["devices"] == 0:
        raise NetlistError(f"{source}: no transistors")
    target.write_text(f"* {target.name}: written by rolvo/fingers.py from {source.name}; do not edit\n" + result)
    print(f"{target}: {counts['devices']} transistors, {counts['dropped']} tied-off dummies left out, "
          f"{counts['merged']} devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

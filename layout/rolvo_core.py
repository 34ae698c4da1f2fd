import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "rolvo_core.spice"
TOP = "rolvo_core"

# PLACEMENT
# Groups stack upwards, and so do the rows of a group. Each group sits in its
# own tie ring: P+ on vss for NMOS and resistors, N+ in a separate n-well for
# PMOS on vin or vout. "~PATH" is a dummy drawn like PATH with every terminal
# on the ring net, which LVS drops.
GROUPS = [
    ("nsink", "vss", [  # the level pair between dummies, the rate pair beside it
        ["~xsink.xml1", "xsink.xml1", "xsink.xml2", "~xsink.xml1", "xsink.xmlt", "xsink.xmrb"],
        ["~xsink.xma1", "xsink.xma1", "xsink.xma2", "~xsink.xma1", "xsink.xmxd", "xsink.xmxm"],
    ]),
    ("psink", "vin", [
        ["xsink.xmrp", "xsink.xmxb", "xsink.xmb1", "xsink.xmb2", "xsink.xmsgb", "xsink.xme2", "xsink.xme2m"],
        ["xsink.xme1", "xsink.xme1m"],
    ]),
    ("res", "vss", [
        ["xbias.xr"],
        ["~xcomp.xrs0a", "xcomp.xrs0a", "xcomp.xrs0b", "xcomp.xrr1", "xcomp.xrs0c",
         "xcomp.xrs0d", "xcomp.xrs1a", "xcomp.xrr2", "xcomp.xrs1b", "xcomp.xrs2",
         "xcomp.xrf1", "xcomp.xrr3", "xcomp.xrf2", "xcomp.xrf3", "xcomp.xrf4a",
         "xcomp.xrr4", "xcomp.xrf4b", "xcomp.xrf4c", "xcomp.xrf4d", "~xcomp.xrs0a"],
    ]),
    ("pair", "vss", [  # cross-quad
        ["~xea.xmin1a", "xea.xmin1a", "xea.xmin2a", "~xea.xmin1a"],
        ["~xea.xmin1a", "xea.xmin2b", "xea.xmin1b", "~xea.xmin1a"],
    ]),
    ("nmisc", "vss", [
        ["xbias.xmk", "xea.xmrs", "xea.xmss", "xea.xmi1n", "xea.xmi2n", "xea.xmrst", "xea.xmuc",
         "xea.xmua", "xea.xmub", "xcomp.xin0", "xcomp.xon0", "xcomp.xin1", "xcomp.xon1",
         "xcomp.xin2", "xcomp.xon2", "xea.xmfb1", "xea.xmfb2", "xea.xmfa", "xea.xmfr",
         "xea.xmfl", "xea.xmfn", "xea.xmsb", "xea.xmsin", "xea.xmsr", "xea.xmsl", "xea.xmpsr", "xea.xmpdn"],
    ]),
    ("nlimit", "vss", [  # tall devices at the row's ends, within 20 um of the ring's sides (LU.b)
        ["xlim.xmx1", "xlim.xmx2", "xclamp.xmff", "xlim.xmlb", "xlim.xmnd", "xlim.xmng", "xlim.xmrb", "xclamp.xmoa", "xclamp.xmob",
         "xclamp.xmot", "xclamp.xmor"],
    ]),
    ("tail", "vss", [
        ["~xea.xmt1"] + [f"xea.xmt{k}" for k in range(1, 6)] + ["~xea.xmt1"],
        ["~xea.xmt1"] + [f"xea.xmt{k}" for k in range(6, 11)] + ["~xea.xmt1"],
    ]),
    ("load", "vin", [
        ["~xea.xmld1a", "xea.xmld1a", "xea.xmld2a", "xea.xmld2b", "xea.xmld1b",
         "~xea.xmld1a"],
    ]),
    ("bias", "vss", [  # between n-wells, so only its own ring ties it within 20 um
        ["~xbias.xmn", "xbias.xmw1", "xbias.xmw2", "xbias.xmn", "xbias.xmw3",
         "xbias.xmw4", "~xbias.xmn"],
        ["~xbias.xmn", "xbias.xmw5", "xbias.xmw6", "xbias.xms", "xbias.xmw7",
         "xbias.xmw8", "~xbias.xmn"],
    ]),
    ("pmisc", "vin", [
        ["xbias.xmpd", "xbias.xmpm", "xea.xmrd", "xea.xmrc", "xea.xmsd", "xea.xmpu",
         "xea.xmcl", "xea.xmih", "xea.xmi1p", "xea.xmi2p", "xea.xmi2s", "xea.xmsm", "xea.xmsip", "xea.xmup", "xea.xmuq",
         "xea.xmuh", "xcomp.xip0", "xcomp.xop0", "xcomp.xip1", "xcomp.xop1", "xcomp.xip2", "xcomp.xop2",
         "xea.xmfb", "xea.xmfd", "xea.xmfc"],
    ]),
    ("startup", "vin", [
        [f"xbias.xmu{k}" for k in range(1, 11)],
        [f"xbias.xmu{k}" for k in range(11, 21)],
        [f"xbias.xmu{k}" for k in range(21, 29)],
    ]),
    ("switch", "vout", [
        ["xcomp.xsw0", "xcomp.xsw1", "xcomp.xsw2"],
    ]),
    ("divider", "vss", [
        ["~xea.xruv1"] + [f"xea.xruv{k}" for k in range(1, 18)] + ["~xea.xruv1"],
    ]),
    ("plimit", "vin", [  # as nlimit, for LU.a
        ["xlim.xmlg", "xlim.xmld", "xlim.xmpa", "xlim.xmpb", "xclamp.xmod", "xclamp.xmog"],
        ["xclamp.xmop", "xclamp.xmoq", "xclamp.xmoe1", "xclamp.xmoe2", "xclamp.xmoc"],
    ]),
]
SIDE_GROUPS = {"divider", "plimit"}  # beside the small MIMs, not in the stack
SIDE_TRIES = 1000       # 0.1 um steps up for a side group's tracks
MIMS = ["xcomp.xcc1", "xcomp.xcc2", "xea.xcrel", "xea.xcslew", "xea.xcfall", "xea.xcvbfall",
        "xsink.xcx"]  # column, top first

# Trunks run left to right in this order, then the other ports, then the rest
# by name; tracks stack the same way. It keeps the amplifier inputs (fb, vref)
# between quiet nets and away from gate, which swings.
TRUNK_ORDER = ["fb", "vss", "vref", "xea.tail", "vin", "gate"]

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
METAL4_TEXT = (50, 25)

# SPACING (um)
DEVICE_GAP = 1.0       # activ to activ in a row
RING_WIDTH = 0.5
RING_MARGIN = 0.8      # device outline to the ring's inner edge
GROUP_GAP = 3.5        # keeps vin and vout wells 1.8 apart (NW.b1)
WELL_MARGIN = 0.7      # NW.e1 asks 0.62 around an N+ tie under ThickGateOx
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
CHANNEL_MARGIN = 0.6
TRUNK_PITCH = 0.6
VIA = 0.19
ENDCAP = 0.145         # half a via and 0.05
LONG_RESISTOR = 20.0   # an rppd longer than this lies on its side
SIDE_GAP = 2.0         # MIM to a group drawn beside it
MIM_SIDE = 8.0         # below this the two plates' Metal5 straps meet

MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "rhigh": "rhigh",
          "cap_cmim": "cmim"}
NODES = {"nmosHV": 4, "pmosHV": 4, "rppd": 3, "rhigh": 3, "cmim": 2}
LADDER = {"rhigh"}     # upright units joined end to end on Metal1


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST
def read_subcircuits(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"[$;]", raw)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".include":
            read_subcircuits(path.parent / words[1].strip("'\""), found)
        elif words[0] == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "devices": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["devices"].append(words)
        else:
            raise SystemExit(f"{path}: line outside a subcircuit: {line}")
    return found


def flatten(subcircuits, name, prefix, nets, devices):
    for words in subcircuits[name]["devices"]:
        path = prefix + words[0]
        if not words[0].startswith("x"):
            raise SystemExit(f"{path}: only X instances can be drawn")
        params = dict(w.split("=", 1) for w in words if "=" in w)
        *nodes, model = [w for w in words[1:] if "=" not in w]
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if model in subcircuits:
            if len(nodes) != len(subcircuits[model]["ports"]):
                raise SystemExit(f"{path}: {len(nodes)} nodes for the ports of {model}")
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            flatten(subcircuits, model, path + ".", inner, devices)
        elif model in MODELS:
            if len(nodes) != NODES[MODELS[model]]:
                raise SystemExit(f"{path}: {len(nodes)} nodes for {model}")
            devices[path] = {"pcell": MODELS[model], "nets": mapped, "params": params}
        else:
            raise SystemExit(f"{path}: no layout for model {model}")


def check_table(devices):
    entries = [e for _, _, rows in GROUPS for row in rows for e in row]
    placed = [e for e in entries if not e.startswith("~")] + MIMS
    problems = [f"{p} placed {placed.count(p)} times" for p in sorted(set(placed)) if placed.count(p) > 1]
    problems += [f"{p} has a place but is not in the netlist"
                 for p in sorted({e.lstrip("~") for e in entries} | set(MIMS)) if p not in devices]
    problems += [f"{p} is in the netlist but has no place" for p in sorted(set(devices) - set(placed))]
    for name, ring, rows in GROUPS:
        for path in {e.lstrip("~") for row in rows for e in row} & set(devices):
            pcell, nets = devices[path]["pcell"], devices[path]["nets"]
            if pcell == "cmim":
                problems.append(f"{path}: a MIM goes in MIMS")
            elif nets[-1] != ring:
                problems.append(f"{path}: body on {nets[-1]}, but the {name} ring is {ring}")
    problems += [f"{p}: only MIMs go in MIMS" for p in MIMS if p in devices and devices[p]["pcell"] != "cmim"]
    for path in MIMS:
        if path in devices and devices[path]["pcell"] == "cmim":
            side = min(float(devices[path]["params"][k].rstrip("u")) for k in ("w", "l"))
            if side < MIM_SIDE:
                problems.append(f"{path}: a side of {side:g} um, under the {MIM_SIDE:g} um its plate straps need")
    if problems:
        raise SystemExit("placement table and netlist differ:\n  " + "\n  ".join(problems))


# DEVICE SHAPES
def variant_name(device):
    keys = ["w", "l", "ng"] if device["pcell"].endswith("HV") else ["w", "l"]
    sizes = "_".join(k + device["params"].get(k, "1") for k in keys)
    return f"{device['pcell']}_{sizes}".replace(".", "p")


def make_pcells(devices, folder):
    variants = {}
    for device in devices.values():
        params = {k: device["params"][k] for k in ("w", "l")}
        if device["pcell"].endswith("HV"):
            params["ng"] = device["params"].get("ng", "1")
        name = variant_name(device)
        variants[name] = {"cell": name, "pcell": device["pcell"], "params": params}
    spec = folder / "pcells.json"
    output = folder / "pcells.gds"
    spec.write_text(json.dumps([variants[k] for k in sorted(variants)], indent=1))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"variants={spec}", "-rd", f"output={output}",
                    "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=env)
    return {c.name: c for c in gdstk.read_gds(str(output)).cells}


def boxes_on(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not boxes:
        raise SystemExit(f"{cell.name}: nothing on layer {layer}")
    return boxes


def hull(boxes):
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def mos_shape(cell):
    # The PCell leaves the gate fingers apart and uncontacted, so a poly bar
    # above the activ joins them and carries one contact.
    activ = hull(boxes_on(cell, ACTIV))
    fingers = sorted((b[0][0], b[1][0]) for b in boxes_on(cell, GATPOLY))
    strips = sorted((b[0][0] + b[1][0]) / 2 for b in boxes_on(cell, METAL1))
    bar = activ[3] + 0.18
    gate_x = sum(fingers[len(fingers) // 2]) / 2
    pins = [(x, activ[1] + 0.15, 2 if k % 2 == 0 else 0) for k, x in enumerate(strips)]
    pins.append((gate_x, bar + 0.475, 1))
    extras = [(GATPOLY, (fingers[0][0], bar, fingers[-1][1], bar + 0.30)),
              (CONT, (gate_x - 0.08, bar + 0.07, gate_x + 0.08, bar + 0.23)),
              (METAL1, (gate_x - 0.145, bar + 0.02, gate_x + 0.145, bar + 0.62))]
    # via pads on the strips, wide enough for M1.d on a 0.3 um finger
    extras += [(METAL1, (x - 0.165, activ[1] + 0.005, x + 0.165, activ[1] + 0.295)) for x in strips]
    outline = hull([cell.bounding_box()])
    outline = outline[:3] + (max(outline[3], bar + 0.62),)
    return {"core": activ, "outline": outline, "pins": pins, "extras": extras}


def resistor_shape(cell):
    low, *_, high = sorted(boxes_on(cell, METAL1), key=lambda b: b[0][1])
    pins = [(low[0][0] + 0.23, (low[0][1] + low[1][1]) / 2, 0),
            (high[1][0] - 0.23, (high[0][1] + high[1][1]) / 2, 1)]
    heads = [(b[0][0], b[0][1], b[1][0], b[1][1]) for b in (low, high)]
    return {"core": hull(boxes_on(cell, GATPOLY)), "outline": hull([cell.bounding_box()]),
            "pins": pins, "extras": [], "heads": heads}


def turned(shape):
    def turn(b):
        return (-b[3], b[0], -b[1], b[2])
    return {"core": turn(shape["core"]), "outline": turn(shape["outline"]),
            "pins": [(-y, x, node) for x, y, node in shape["pins"]],
            "extras": [(layer, turn(b)) for layer, b in shape["extras"]]}


# ROWS AND CHANNELS
def ladder_ends(nets):
    # (bottom, top) net of each unit, turned so that neighbours share an end
    ends = []
    for k, (a, b) in enumerate(nets):
        if k and (b == ends[-1][0] or a == ends[-1][1]):
            a, b = b, a
        elif not k or not {a, b} & set(ends[-1]):
            following = set(nets[k + 1]) if k + 1 < len(nets) else set()
            if b in following and a not in following:
                a, b = b, a
        ends.append((a, b))
    return ends


def ladder_pins(items, nets, ring, elsewhere, first_row):
    # Shared ends are strapped on Metal1, so only the ends that leave the row
    # get a track. A bottom end cannot reach the channel past its own body: it
    # sits on the ring net and drops to the ring, or it is strapped to its
    # right-hand neighbour and leaves from the strap, up the gap between them.
    ends = ladder_ends(nets)
    pins = []
    for k, item in enumerate(items):
        low, high = item["shape"]["heads"]
        item["ties"] = []
        bottom, top = ends[k]
        joined = [j for j in (k - 1, k + 1) if 0 <= j < len(items) and ends[j][0] == bottom]
        if bottom == ring and first_row:
            item["ties"].append((low[0], low[2], low[3]))
        elif not joined:
            raise SystemExit(f"ladder unit {k}: bottom end on {bottom} has no neighbour to join")
        elif bottom in elsewhere and k + 1 in joined and k - 1 not in joined:
            gap = (item["dx"] + low[2] + items[k + 1]["dx"] + low[0]) / 2
            pins.append((gap, item, (low[1] + low[3]) / 2, bottom))
        for head, side in ((low, 0), (high, 1)):
            if k + 1 < len(items) and ends[k + 1][side] == ends[k][side]:
                reach = items[k + 1]["dx"] - item["dx"] + head[2]
                item["shape"]["extras"].append((METAL1, (head[0], head[1], reach, head[3])))
        if (top in elsewhere or top == ring) and not (k and ends[k - 1][1] == top):
            pins.append((item["dx"] + (high[0] + high[2]) / 2, item, (high[1] + high[3]) / 2, top))
    return pins


def place_rows(devices, cells, ports):
    shapes = {}
    for name, cell in cells.items():
        if name.startswith(("nmosHV", "pmosHV")):
            shapes[name] = mos_shape(cell)
        elif name.startswith(("rppd", "rhigh")):
            shapes[name] = resistor_shape(cell)
    groups = []
    for name, ring, rows in GROUPS:
        placed = []
        for index, row in enumerate(rows):
            x, items, pins, nets = 0.0, [], [], []
            ladder = all(devices[e.lstrip("~")]["pcell"] in LADDER for e in row)
            for entry in row:
                device = devices[entry.lstrip("~")]
                shape = shapes[variant_name(device)]
                shape = dict(shape, extras=list(shape["extras"]))
                turn = device["pcell"] == "rppd" and shape["core"][3] - shape["core"][1] > LONG_RESISTOR
                shape = turned(shape) if turn else shape
                nets.append([ring] * 3 if entry.startswith("~") else device["nets"])
                item = {"cell": cells[variant_name(device)], "shape": shape, "turn": turn,
                        "dx": x - shape["core"][0], "pmos": device["pcell"] == "pmosHV", "ties": []}
                items.append(item)
                if not ladder:
                    pins += [(item["dx"] + px, item, py, nets[-1][node]) for px, py, node in shape["pins"]]
                x += shape["core"][2] - shape["core"][0] + DEVICE_GAP
            if ladder:
                inside = {e.lstrip("~") for e in row}
                elsewhere = {n for path, d in devices.items() if path not in inside for n in d["nets"]}
                pins = ladder_pins(items, [n[:2] for n in nets], ring, elsewhere | set(ports), index == 0)
            if index == len(rows) - 1:
                pins.append((-RING_MARGIN - RING_WIDTH / 2, None, None, ring))  # ring tap
            placed.append({"items": items, "pins": pins, "width": x - DEVICE_GAP,
                           "low": min(i["shape"]["outline"][1] - i["shape"]["core"][1] for i in items),
                           "high": max(i["shape"]["outline"][3] - i["shape"]["core"][1] for i in items)})
        mos = any(devices[e.lstrip("~")]["pcell"].endswith("HV") for row in rows for e in row)
        groups.append({"name": name, "ring": ring, "rows": placed, "mos": mos})
    return groups


def interleave(names):
    """The first half and the second half of a sorted list, alternately. Nets
    of one block sort together, and some of them swing against each other (the
    re-arm's output and mirror): side by side over the core's height their
    coupling slowed both. Interleaved, each sits beside a net of another
    block, mostly a static trim line."""
    half = (len(names) + 1) // 2
    return [n for pair in zip(names[:half], names[half:] + [None]) for n in pair if n is not None]


# Nets that swing against each other and must not run on neighbouring tracks
# where they overlap: the booster's output and its mirror node, the re-arm's
# output and its mirror node. Side by side, 28 fF between the booster's two
# nodes held the drawn core's return from a light-load dip 10 mV higher.
APART = {frozenset(pair) for pair in [("xclamp.ovn", "xclamp.ovd"), ("xea.uvlo", "xea.uvmir"),
                                      ("xea.uvmir", "xea.uvs")]}


def assign_tracks(intervals, rank):
    # left-edge packing, trunk nets reach out to their trunks; a net of an
    # APART pair skips a track beside its partner where their spans overlap
    ends, tracks = [], {}

    def beside_partner(net, start, end, index):
        for other, k in tracks.items():
            if abs(k - index) == 1 and frozenset((net, other)) in APART:
                low, high = intervals[other]
                if low < end and start < high:
                    return True
        return False

    for net, (start, end) in sorted(intervals.items(), key=lambda item: (item[1][0], rank.get(item[0], 0), item[0])):
        free = [k for k, last in enumerate(ends)
                if start - last >= TRACK_PITCH + 0.3 and not beside_partner(net, start, end, k)]
        if free:
            index = free[0]
        else:
            index = len(ends)
            if beside_partner(net, start, end, index):
                ends.append(-math.inf)  # an empty track between the two
                index += 1
            ends.append(None)
        ends[index] = end
        tracks[net] = index
    return tracks


# DRAWING
def draw_ring(cell, outer, substrate):
    x0, y0, x1, y1 = outer
    w = RING_WIDTH
    for side in [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]:
        box(cell, ACTIV, *side)
        box(cell, METAL1, *side)
        if substrate:
            box(cell, PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    pitch = 0.4
    for y in (y0 + w / 2, y1 - w / 2):
        count = int((x1 - x0 - 0.4) / pitch)
        for k in range(count):
            square(cell, CONT, (x0 + x1) / 2 + (k - (count - 1) / 2) * pitch, y, 0.16)
    for x in (x0 + w / 2, x1 - w / 2):
        count = int((y1 - y0 - 2 * w - 0.4) / pitch)
        for k in range(count):
            square(cell, CONT, x, (y0 + y1) / 2 + (k - (count - 1) / 2) * pitch, 0.16)


def draw_group(top, group, bottom, left, trunk_x, trunk_y):
    content_left = left + RING_WIDTH + RING_MARGIN
    cursor = bottom + RING_WIDTH + RING_MARGIN
    for row in group["rows"]:
        baseline = cursor - row["low"]
        for item in row["items"]:
            origin = (snap(content_left + item["dx"]), snap(baseline - item["shape"]["core"][1]))
            top.add(gdstk.Reference(item["cell"], origin, rotation=math.pi / 2 if item["turn"] else 0))
            for layer, b in item["shape"]["extras"]:
                box(top, layer, origin[0] + b[0], origin[1] + b[1], origin[0] + b[2], origin[1] + b[3])
            for x0, x1, y1 in item["ties"]:
                box(top, METAL1, origin[0] + x0, bottom + RING_WIDTH / 2, origin[0] + x1, origin[1] + y1)
            item["origin"] = origin

        # one track per net in the channel above the row
        intervals = {}
        for x, _, _, net in row["pins"]:
            x += content_left
            low, high = intervals.get(net, (trunk_x.get(net, x), trunk_x.get(net, x)))
            intervals[net] = (min(low, x), max(high, x))
        tracks = assign_tracks(intervals, {net: k for k, net in enumerate(trunk_x)})
        channel = baseline + row["high"] + CHANNEL_MARGIN
        track_y = {net: snap(channel + TRACK_WIDTH / 2 + k * TRACK_PITCH) for net, k in tracks.items()}
        cursor = channel + max(tracks.values()) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_MARGIN

        for x, item, y, net in row["pins"]:
            x += content_left
            if item is None:
                y = track_y[net]
                square(top, METAL2, x, y, 0.4)
            else:
                y += item["origin"][1]
                box(top, METAL2, x - STUB_WIDTH / 2, min(y, track_y[net]) - ENDCAP,
                    x + STUB_WIDTH / 2, max(y, track_y[net]) + ENDCAP)
            square(top, VIA1, x, y, VIA)
            square(top, VIA2, x, track_y[net], VIA)
        for net, (start, end) in intervals.items():
            if net in trunk_x:
                square(top, VIA3, trunk_x[net], track_y[net], VIA)
                trunk_y[net].append(track_y[net])
            box(top, METAL3, start - ENDCAP, track_y[net] - TRACK_WIDTH / 2,
                end + ENDCAP, track_y[net] + TRACK_WIDTH / 2)

        pmos = [i for i in row["items"] if i["pmos"]]
        if pmos:
            box(top, PSD, min(i["origin"][0] + i["shape"]["core"][0] for i in pmos) - 0.4, baseline - 0.4,
                max(i["origin"][0] + i["shape"]["core"][2] for i in pmos) + 0.4,
                max(i["origin"][1] + i["shape"]["outline"][3] for i in pmos) + 0.1)

    width = max(row["width"] for row in group["rows"])
    outer = (left, bottom, content_left + width + RING_MARGIN + RING_WIDTH,
             cursor - CHANNEL_MARGIN + RING_MARGIN + RING_WIDTH)
    draw_ring(top, outer, group["ring"] == "vss")
    if group["mos"]:
        box(top, TGO, outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
    if group["ring"] != "vss":
        m = WELL_MARGIN
        box(top, NWELL, outer[0] - m, outer[1] - m, outer[2] + m, outer[3] + m)
    return outer


def draw_mim(top, cell, width, length, x, y, plate, bottom, trunk_x, trunk_y):
    top.add(gdstk.Reference(cell, (x, y)))
    right = x + width

    # A plate whose net reaches nothing else has no trunk and stays unwired,
    # as the netlist has it.

    # bottom plate out on Metal5
    yb = snap(y + 2.0)
    if bottom in trunk_x:
        box(top, METAL5, right, yb - 1.0, trunk_x[bottom] + 0.3, yb + 1.0)
        square(top, VIA4, trunk_x[bottom], yb, VIA)
        trunk_y[bottom].append(yb)

    # top plate out on TopMetal1, down to Metal5 clear of the bottom plate
    yt = snap(y + length - 3.0)
    landing = right + 1.6
    if plate in trunk_x:
        box(top, TOPMETAL1, right - 2.0, yt - 1.0, landing + 1.5, yt + 1.0)
        square(top, TOPVIA1, landing + 0.6, yt, 0.42)
        box(top, METAL5, landing, yt - 0.6, trunk_x[plate] + 0.3, yt + 0.6)
        square(top, VIA4, trunk_x[plate], yt, VIA)
        trunk_y[plate].append(yt)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(NETLIST)
    ports = subcircuits[TOP]["ports"]
    devices = {}
    flatten(subcircuits, TOP, "", {p: p for p in ports}, devices)
    check_table(devices)
    cells = make_pcells(devices, folder)
    groups = place_rows(devices, cells, ports)

    # A net gets a trunk when it is a port or reaches two channels or MIMs
    regions = [{pin[3] for pin in row["pins"]} for group in groups for row in group["rows"]]
    regions += [set(devices[path]["nets"]) for path in MIMS]
    shared = {n for n in set().union(*regions) if sum(n in r for r in regions) > 1}
    first = [n for n in TRUNK_ORDER if n in shared | set(ports)]
    trunk_nets = first + [p for p in ports if p not in first] + interleave(sorted(shared - set(ports) - set(first)))

    mims = [(path, cells[variant_name(devices[path])]) for path in MIMS]
    column = max(c.bounding_box()[1][0] - c.bounding_box()[0][0] for _, c in mims)
    trunk_left = snap(column + 5.0)
    trunk_x = {net: snap(trunk_left + k * TRUNK_PITCH) for k, net in enumerate(trunk_nets)}
    trunk_y = {net: [] for net in trunk_nets}
    group_left = snap(trunk_left + len(trunk_nets) * TRUNK_PITCH + 1.0)

    top = gdstk.Cell(TOP)
    y = 0.0
    for group in groups:
        if group["name"] not in SIDE_GROUPS:
            outer = draw_group(top, group, y, group_left, trunk_x, trunk_y)
            y = outer[3] + GROUP_GAP

    y -= GROUP_GAP
    spans = []
    for path, cell in mims:
        width, length = (float(devices[path]["params"][k].rstrip("u")) for k in ("w", "l"))
        y -= length + 0.6
        draw_mim(top, cell, width, length, 0.6, snap(y), *devices[path]["nets"], trunk_x, trunk_y)
        spans.append((0.6 + width, snap(y), snap(y) + length))
        y -= 0.6 + GROUP_GAP

    # side groups stack up from the lowest MIM, clear of the MIMs beside them.
    # Their tracks cross the trunks at the same height as the stack's own, so
    # a group moves up until none of its tracks runs within a pitch of one.
    stack_tracks = [ty for ys in trunk_y.values() for ty in ys]
    y = min(low for _, low, _ in spans)
    for group in groups:
        if group["name"] in SIDE_GROUPS:
            for _ in range(SIDE_TRIES):
                tracks = {n: [] for n in trunk_x}
                trial = draw_group(gdstk.Cell("trial"), group, y, 0.0, trunk_x, tracks)
                if all(abs(a - b) >= TRACK_PITCH for ys in tracks.values() for a in ys for b in stack_tracks):
                    break
                y = snap(y + 0.1)
            else:
                raise SystemExit(f"group {group['name']} finds no track heights clear of the stack")
            beside = [right for right, low, high in spans if low < trial[3] + GROUP_GAP and high > y - GROUP_GAP]
            left = snap(max(beside, default=0.0) + SIDE_GAP)
            if left + trial[2] - trial[0] > trunk_left - 1.0:
                raise SystemExit(f"group {group['name']} does not fit beside the MIMs")
            outer = draw_group(top, group, y, left, trunk_x, trunk_y)
            y = outer[3] + GROUP_GAP

    for net, ys in trunk_y.items():
        if not ys:
            raise SystemExit(f"trunk {net} has no connection")
        x = trunk_x[net]
        box(top, METAL4, x - TRACK_WIDTH / 2, min(ys) - ENDCAP,
            x + TRACK_WIDTH / 2, max(max(ys), min(ys) + 0.3) + ENDCAP)
        if net in ports:
            top.add(gdstk.Label(net, (x, max(ys)), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output = folder / f"{TOP}.gds"
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{output}: {len(devices)} devices, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2, {len(trunk_nets)} trunks")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout")

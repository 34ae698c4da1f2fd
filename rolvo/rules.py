"""Two of the kit's layout rules, LU.b and the wide-metal spacing, measured on a drawn GDS.

    python3 -m rolvo.rules GDS [--cell TOP]
"""

import argparse
import math
import os
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Layers, as the kit's KLayout layer definitions name them
ACTIV = (1, 0)  # activ_drw
CONT = (6, 0)  # cont_drw
NSD_BLOCK = (7, 21)  # nsd_block
PSD = (14, 0)  # psd_drw
IND = (27, 0)  # ind_drw
NWELL = (31, 0)  # nwell_drw
PWELL_BLOCK = (46, 21)  # pwell_block
METAL1 = (8, 0)  # metal1_drw
METAL2 = (10, 0)  # metal2_drw
METAL3 = (30, 0)  # metal3_drw
METAL4 = (50, 0)  # metal4_drw
METAL5 = (67, 0)  # metal5_drw
TOPMETAL2 = (134, 0)  # topmetal2_drw
# GatPoly 5/0 and ThickGateOx 44/0 take no part in the kit's LU.b.

# Derivations, as in the kit's KLayout DRC deck:
#   pwell    = CHIP - pwell_block - nwell_drw          (- a 1 nm DigiSub rim)
#   nactiv   = activ_drw - (psd_drw + nsd_block)
#   pactiv   = activ_drw & psd_drw
#   ptap     = pactiv & pwell
#   nact_fet = nactiv & pwell                           (the N+ of LU.b)
# A tie must also carry a Cont here, which the kit's ptap does not ask.
# LU.b is measured from every point of the N+, where the kit's deck passes an
# N+ area that any part of a grown tie touches.

# Values, from the kit's DRC rule table (LU_b, M1_e*, M1_f*, Mn_e*, Mn_f*,
# TM2_bR*).
LU_B_UM = 20.0

DBU_UM = 0.001  # 1 nm, the kit's database unit; all edge work is in nm
PRECISION = 1e-3  # gdstk boolean/offset grid, um
TILE_UM = 40  # side of the tiles for boolean work, um (whole)
ARC_TOL_UM = 0.001  # largest sagitta of the arcs of a grown tie
BISECT_UM = 0.002  # LU.b worst distance resolution
AREA_EPS = 1e-6  # um^2: smaller remainders count as empty
SEARCH_FACTOR = 10  # look for facing metal up to this many times the limit
MAX_LISTED = 50  # violations listed per rule


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width_um: float  # the wide line is wider than this
    run_um: float  # the parallel run is longer than this
    space_um: float  # the space beside it is at least this
    exclude: tuple = ()  # layers cut out of the metal before finding wide lines


def wide_rules() -> list:
    rules = [
        WideRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
        WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    ]
    for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
        rules.append(WideRule(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
        rules.append(WideRule(f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))
    rules.append(WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, exclude=(IND,)))
    return rules


class InputError(Exception):
    """The GDS cannot be read, or the cell cannot be found."""


# --------------------------------------------------------------------------
# Reading


def check_stream(path: Path) -> None:
    """Walk the GDSII record stream so that garbage never reaches gdstk."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror or error}") from None
    if len(data) < 4:
        raise InputError(f"{path} is not a GDSII file (too short)")
    offset = 0
    kinds = []
    while offset + 4 <= len(data):
        length, kind, dtype = struct.unpack(">HBB", data[offset : offset + 4])
        if length == 0 and kinds and kinds[-1] == 0x04:
            break  # zero padding after ENDLIB
        if length < 4 or length % 2 or offset + length > len(data) or kind > 0x3B or dtype > 6:
            raise InputError(f"{path} is not a GDSII file (bad record at byte {offset})")
        kinds.append(kind)
        if len(kinds) == 1 and kind != 0x00:
            raise InputError(f"{path} is not a GDSII file (no HEADER record)")
        if len(kinds) == 2 and kind != 0x01:
            raise InputError(f"{path} is not a GDSII file (no BGNLIB record)")
        offset += length
        if kind == 0x04:
            break
    if not kinds or kinds[-1] != 0x04:
        raise InputError(f"{path} is truncated (no ENDLIB record)")
    if any(data[offset:]):
        raise InputError(f"{path} has data after ENDLIB")


def load_cell(path: Path, name: str | None):
    import gdstk

    if not path.is_file():
        raise InputError(f"no GDS file {path}")
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:  # gdstk raises plain RuntimeError/OSError
        raise InputError(f"gdstk cannot read {path}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if not cells:
        raise InputError(f"{path} holds no cell")
    if name is not None:
        if name not in cells:
            raise InputError(f"{path} has no cell {name!r} (cells: {', '.join(sorted(cells))})")
        return cells[name]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


class Layout:
    """The flattened shapes (um) of a cell, by layer, and the tiles over it."""

    def __init__(self, cell):
        self.cell = cell
        self._layers = {}
        box = cell.bounding_box()
        self.tiles = []
        if box is not None:
            (x1, y1), (x2, y2) = box
            x0, y0 = math.floor(x1), math.floor(y1)
            for i in range(max(1, math.ceil((x2 - x0) / TILE_UM))):
                for j in range(max(1, math.ceil((y2 - y0) / TILE_UM))):
                    low = (x0 + i * TILE_UM, y0 + j * TILE_UM)
                    self.tiles.append((low, (low[0] + TILE_UM, low[1] + TILE_UM)))

    def shapes(self, layer: tuple) -> tuple:
        if layer not in self._layers:
            polygons = self.cell.get_polygons(layer=layer[0], datatype=layer[1])
            boxes = np.array([p.bounding_box() for p in polygons]).reshape(-1, 2, 2)
            self._layers[layer] = (polygons, boxes)
        return self._layers[layer]

    def window(self, layers, box, margin: float = 0.0) -> list:
        """Shapes of the layers whose bounding boxes meet the box grown by margin."""
        (x1, y1), (x2, y2) = box
        x1, y1, x2, y2 = x1 - margin, y1 - margin, x2 + margin, y2 + margin
        found = []
        for layer in layers:
            polygons, boxes = self.shapes(layer)
            if not polygons:
                continue
            hit = (boxes[:, 1, 0] >= x1) & (boxes[:, 0, 0] <= x2) & (boxes[:, 1, 1] >= y1) & (boxes[:, 0, 1] <= y2)
            found += [polygons[i] for i in np.flatnonzero(hit)]
        return found


# --------------------------------------------------------------------------
# Polygon helpers (gdstk, um)


def boolean(a: list, b: list, operation: str) -> list:
    """gdstk boolean, keeping only pieces of non-negligible area."""
    import gdstk

    if not a and operation in ("and", "not"):
        return []
    if not b and operation == "and":
        return []
    return [p for p in gdstk.boolean(a, b, operation, precision=PRECISION) if p.area() > AREA_EPS]


def merge(polygons: list) -> list:
    return boolean(polygons, [], "or") if polygons else []


def clip(polygons: list, box) -> list:
    import gdstk

    return boolean(polygons, [gdstk.rectangle(*box)], "and")


def total_area(polygons: list) -> float:
    return sum(p.area() for p in polygons)


def grow(polygons: list, distance: float) -> list:
    """Polygons grown by a distance with round corners (arc vertices on the circle)."""
    import gdstk

    cos = 1.0 - ARC_TOL_UM / max(distance, ARC_TOL_UM)
    points = max(16, math.ceil(math.pi / math.acos(max(cos, -1.0))))
    return gdstk.offset(polygons, distance, join="round", tolerance=points, precision=PRECISION)


def bbox_text(box) -> str:
    (x1, y1), (x2, y2) = box
    return f"({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f})"


def box_gap(boxes: np.ndarray, box) -> np.ndarray:
    """Smallest distance between each of the boxes and one box."""
    (x1, y1), (x2, y2) = box
    gap_x = np.maximum(0.0, np.maximum(boxes[:, 0, 0] - x2, x1 - boxes[:, 1, 0]))
    gap_y = np.maximum(0.0, np.maximum(boxes[:, 0, 1] - y2, y1 - boxes[:, 1, 1]))
    return np.hypot(gap_x, gap_y)


def box_reach(boxes: np.ndarray, box) -> np.ndarray:
    """Largest distance from a point of the box to a point of each of the boxes."""
    (x1, y1), (x2, y2) = box
    far_x = np.maximum(np.abs(boxes[:, 1, 0] - x1), np.abs(x2 - boxes[:, 0, 0]))
    far_y = np.maximum(np.abs(boxes[:, 1, 1] - y1), np.abs(y2 - boxes[:, 0, 1]))
    return np.hypot(far_x, far_y)


# --------------------------------------------------------------------------
# LU.b


@dataclass
class LatchupResult:
    undecidable: str = ""
    worst_um: float = 0.0
    where: tuple | None = None
    violations: list = field(default_factory=list)
    ties: int = 0


def diffusions(layout: Layout) -> tuple:
    """N+ Activ in the p-substrate, by tile (lists of pieces cut at the tile
    borders), and the substrate taps (P+ Activ in the p-substrate), merged."""
    nplus, ptap = [], []
    for box in layout.tiles:
        activ = clip(layout.window([ACTIV], box), box)
        if not activ:
            continue
        no_pwell = layout.window([NWELL, PWELL_BLOCK], box)
        psd = layout.window([PSD], box)
        n = boolean(boolean(activ, psd + layout.window([NSD_BLOCK], box), "not"), no_pwell, "not")
        p = boolean(boolean(activ, psd, "and"), no_pwell, "not")
        if n:
            nplus.append((box, n))
        ptap += p
    return nplus, merge(ptap)


def substrate_ties(layout: Layout, ptap: list) -> list:
    """The taps that overlap a Cont."""
    conts, boxes = layout.shapes(CONT)
    ties = []
    for tap in ptap:
        (x1, y1), (x2, y2) = tap.bounding_box()
        near = (boxes[:, 1, 0] > x1) & (boxes[:, 0, 0] < x2) & (boxes[:, 1, 1] > y1) & (boxes[:, 0, 1] < y2)
        candidates = [conts[i] for i in np.flatnonzero(near)] if len(conts) else []
        if candidates and boolean([tap], candidates, "and"):
            ties.append(tap)
    return ties


def vertex_distances(points: np.ndarray, ties: list) -> np.ndarray:
    """Exact distance from each point (outside the ties) to the nearest tie edge."""
    starts = np.concatenate([t.points for t in ties])
    ends = np.concatenate([np.roll(t.points, -1, axis=0) for t in ties])
    d = ends - starts
    length2 = np.maximum(np.sum(d * d, axis=1), 1e-12)
    best = np.full(len(points), np.inf)
    step = max(1, 1_000_000 // len(starts))
    for first in range(0, len(points), step):
        p = points[first : first + step, None, :]
        u = np.clip(np.sum((p - starts) * d, axis=2) / length2, 0.0, 1.0)
        nearest = starts + u[..., None] * d
        best[first : first + step] = np.min(np.hypot(*(p - nearest).transpose(2, 0, 1)), axis=1)
    return best


def uncovered(region: list, ties: list, distance: float) -> list:
    """The part of the region farther than distance from every tie."""
    return boolean(region, grow(ties, distance), "not") if ties else region


def bisect(region: list, ties: list, lo: float, hi: float, left: list):
    """Smallest growth in [lo, hi] of the ties that covers the region (to
    BISECT_UM), knowing that lo leaves `left` uncovered; and where."""
    while hi - lo > BISECT_UM:
        mid = 0.5 * (lo + hi)
        rest = uncovered(region, ties, mid)
        if total_area(rest) > AREA_EPS:
            lo, left = mid, rest
        else:
            hi = mid
    spot = max(left, key=lambda p: p.area())
    (x1, y1), (x2, y2) = spot.bounding_box()
    return hi, (0.5 * (x1 + x2), 0.5 * (y1 + y2))


def worst_vertex(region: list, ties: list):
    """The vertex of the region farthest from the ties: a lower bound of the
    worst distance (the worst point is often a vertex)."""
    points = np.concatenate([p.points for p in region])
    reach = vertex_distances(points, ties)
    at = int(np.argmax(reach))
    return float(reach[at]), (float(points[at, 0]), float(points[at, 1]))


def check_latchup(layout: Layout) -> LatchupResult:
    result = LatchupResult()
    nplus, ptap = diffusions(layout)
    if not nplus:
        result.undecidable = "no N+ Activ outside n-well (Activ 1/0 not under pSD 14/0 or nSD:block 7/21)"
        return result
    ties = substrate_ties(layout, ptap)
    result.ties = len(ties)
    if not ties:
        result.worst_um = math.inf
        areas = merge([piece for _, pieces in nplus for piece in pieces])
        for area in areas[:MAX_LISTED]:
            result.violations.append(
                f"LU.b: N+ area {bbox_text(area.bounding_box())} has no substrate tie "
                "(P+ Activ outside n-well with a Cont) anywhere"
            )
        if len(areas) > MAX_LISTED:
            result.violations.append(f"LU.b: and {len(areas) - MAX_LISTED} more N+ areas")
        return result

    boxes = np.array([t.bounding_box() for t in ties])

    def near(box, distance):
        return [ties[i] for i in np.flatnonzero(box_gap(boxes, box) <= distance)]

    # Only the largest distance matters.  The worst vertex of each tile bounds
    # its worst distance from below; tiles are taken from the highest bound
    # down, and a tile whose N+ the ties grown just past the worst so far
    # cover cannot raise it.  Otherwise bisect below the limit, or keep what
    # lies beyond it.
    beyond, tiles = [], []
    for box, pieces in nplus:
        close = near(box, LU_B_UM + BISECT_UM)
        if close:
            tiles.append((worst_vertex(pieces, close), box, pieces, close))
        else:
            beyond += pieces
    tiles.sort(key=lambda item: -item[0][0])
    best = (0.0, None)
    for (lower, vertex), box, pieces, close in tiles:
        if lower > best[0]:
            best = (lower, vertex)
        if lower <= LU_B_UM and best[0] <= LU_B_UM:
            trial = best[0] + 2 * BISECT_UM
            if not uncovered(pieces, near(box, trial), trial):
                continue
        rest = uncovered(pieces, close, LU_B_UM)
        if rest:
            beyond += rest
        elif not beyond:
            lo = max(best[0], lower)
            best = max(best, bisect(pieces, close, lo, LU_B_UM + BISECT_UM, pieces), key=lambda item: item[0])
    if not beyond:
        result.worst_um, result.where = min(best[0], LU_B_UM), best[1]
        return result

    found = []
    for area in merge(beyond):
        box = area.bounding_box()
        bound = float(np.min(box_reach(boxes, box)))  # no point is farther from every tie
        close = near(box, bound)
        lower, vertex = worst_vertex([area], close)
        trial = lower + 2 * BISECT_UM
        if lower > LU_B_UM and not uncovered([area], close, trial):
            found.append((lower, vertex, box))
        else:
            lo = max(LU_B_UM, lower)
            worst, where = bisect([area], close, lo, bound + 2 * BISECT_UM, [area])
            found.append((worst, where, box))
    found.sort(key=lambda item: -item[0])
    result.worst_um, result.where = found[0][0], found[0][1]
    for worst, where, box in found[:MAX_LISTED]:
        result.violations.append(
            f"LU.b: N+ area {bbox_text(box)} lies beyond {LU_B_UM:g} um "
            f"of any substrate tie, up to {worst:.2f} um at ({where[0]:.3f}, {where[1]:.3f})"
        )
    if len(found) > MAX_LISTED:
        result.violations.append(f"LU.b: and {len(found) - MAX_LISTED} more N+ areas beyond {LU_B_UM:g} um")
    return result


# --------------------------------------------------------------------------
# Boundary edges (integer nm)
#
# Each edge lies on a line (a, b, c): (a, b) its reduced direction, made
# canonical (a > 0, or a == 0 and b > 0), c = b*x - a*y constant on the line,
# t = a*x + b*y the position along it.  An edge runs along (a, b) (sign +1)
# or against it (sign -1).  Polygons are made counter-clockwise, so the
# outside of an edge lies to the right of its run.  Edges on one line are
# summed with their signs, so the twin edges where a piece was cut at a tile
# border, or where gdstk joins a hole to its outline, cancel out, and
# collinear pieces join up.


def polygon_edges(polygons: list) -> np.ndarray:
    rows = []
    for polygon in polygons:
        pts = np.round(polygon.points / DBU_UM).astype(np.int64)
        pts = pts[np.any(pts != np.roll(pts, 1, axis=0), axis=1)]
        if len(pts) < 3:
            continue
        nxt = np.roll(pts, -1, axis=0)
        twice_area = int(np.sum(pts[:, 0] * nxt[:, 1] - nxt[:, 0] * pts[:, 1]))
        if twice_area == 0:
            continue
        if twice_area < 0:
            pts = pts[::-1]
            nxt = np.roll(pts, -1, axis=0)
        rows.append(np.concatenate([pts, nxt], axis=1))
    if not rows:
        return np.zeros((0, 6), dtype=np.int64)
    seg = np.concatenate(rows)
    d = seg[:, 2:] - seg[:, :2]
    g = np.gcd(np.abs(d[:, 0]), np.abs(d[:, 1]))
    a, b = d[:, 0] // g, d[:, 1] // g
    sign = np.where((a > 0) | ((a == 0) & (b > 0)), 1, -1)
    a, b = a * sign, b * sign
    c = b * seg[:, 0] - a * seg[:, 1]
    t1 = a * seg[:, 0] + b * seg[:, 1]
    t2 = a * seg[:, 2] + b * seg[:, 3]
    return np.stack([a, b, c, np.minimum(t1, t2), np.maximum(t1, t2), sign], axis=1)


def boundary(polygons: list) -> np.ndarray:
    """Net boundary segments (a, b, c, t1, t2, sign) of a set of polygons."""
    edges = polygon_edges(polygons)
    if len(edges) == 0:
        return edges
    order = np.lexsort((edges[:, 3], edges[:, 2], edges[:, 1], edges[:, 0]))
    edges = edges[order]
    keys = edges[:, :3]
    starts = np.flatnonzero(np.r_[True, np.any(keys[1:] != keys[:-1], axis=1)])
    ends = np.r_[starts[1:], len(edges)]
    single = ends - starts == 1
    out = [edges[starts[single]]]
    rows = []
    for start, end in zip(starts[~single], ends[~single]):
        group = edges[start:end].tolist()
        a, b, c = group[0][:3]
        events = {}
        for _, _, _, t1, t2, sign in group:
            events[t1] = events.get(t1, 0) + sign
            events[t2] = events.get(t2, 0) - sign
        net, run_start, run_sign = 0, None, 0
        for t in sorted(events):
            net += events[t]
            now = (net > 0) - (net < 0)
            if now != run_sign:
                if run_sign:
                    rows.append([a, b, c, run_start, t, run_sign])
                run_start, run_sign = t, now
    if rows:
        out.append(np.array(rows, dtype=np.int64))
    return np.concatenate(out)


def common_segments(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Parts of the segments of `first` that lie on segments of `second`
    with the same line and run."""
    index = {}
    for a, b, c, t1, t2, sign in second.tolist():
        index.setdefault((a, b, c, sign), []).append((t1, t2))
    out = []
    for a, b, c, t1, t2, sign in first.tolist():
        for u1, u2 in index.get((a, b, c, sign), ()):
            lo, hi = max(t1, u1), min(t2, u2)
            if hi > lo:
                out.append([a, b, c, lo, hi, sign])
    if not out:
        return np.zeros((0, 6), dtype=np.int64)
    return np.array(out, dtype=np.int64)


def to_xy(a, b, c, t):
    """Point (um) at position t on line (a, b, c)."""
    norm = a * a + b * b
    return (a * t + b * c) / norm * DBU_UM, (b * t - a * c) / norm * DBU_UM


@dataclass
class Facing:
    space_um: float
    run_um: float
    box: tuple  # ((x1, y1), (x2, y2)) of the space between the two edges


def facing_pairs(wide: np.ndarray, metal: np.ndarray, run_um: float, space_um: float, search_um: float) -> tuple:
    """Edge pairs made of a wide-line edge and a metal edge facing it across
    at most search_um of space, over a parallel run longer than run_um.
    Returns the pair with the smallest space (or None) and every pair closer
    than space_um, by space."""
    smallest, close = None, []
    by_line = {}
    for key in {(int(r[0]), int(r[1]), int(r[5])) for r in metal}:
        rows = metal[(metal[:, 0] == key[0]) & (metal[:, 1] == key[1]) & (metal[:, 5] == key[2])]
        by_line[key] = rows[np.argsort(rows[:, 2], kind="stable")].astype(np.float64)
    run_min = run_um + 0.5 * DBU_UM
    for a, b, c, t1, t2, sign in wide.tolist():
        rows = by_line.get((a, b, -sign))
        if rows is None:
            continue
        length = math.hypot(a, b)
        span = search_um / DBU_UM * length
        if sign > 0:
            first, last = np.searchsorted(rows[:, 2], [c, c + span], side="right")
        else:
            first, last = np.searchsorted(rows[:, 2], [c - span, c], side="left")
        if first >= last:
            continue
        m = rows[first:last]
        space = sign * (m[:, 2] - c) / length * DBU_UM
        lo = np.maximum(t1, m[:, 3])
        hi = np.minimum(t2, m[:, 4])
        run = (hi - lo) / length * DBU_UM
        ok = (space > 0) & (run > run_min)
        for j in np.flatnonzero(ok):
            if smallest is not None and space[j] > smallest.space_um and space[j] >= space_um - 1e-6:
                continue
            corners = [to_xy(a, b, cc, tt) for cc in (c, m[j, 2]) for tt in (lo[j], hi[j])]
            xs, ys = zip(*corners)
            pair = Facing(float(space[j]), float(run[j]), ((min(xs), min(ys)), (max(xs), max(ys))))
            if smallest is None or (pair.space_um, pair.box) < (smallest.space_um, smallest.box):
                smallest = pair
            if pair.space_um < space_um - 1e-6:
                close.append(pair)
    close.sort(key=lambda f: (f.space_um, f.box))
    return smallest, close


# --------------------------------------------------------------------------
# Wide-metal spacing


@dataclass
class SpacingResult:
    rule: WideRule
    note: str = ""  # why there is no figure
    min_space_um: float | None = None
    where: tuple | None = None
    violations: list = field(default_factory=list)


def opening(polygons: list, half: float) -> list:
    """Erode by half, then grow back, square corners: the parts wider than 2*half."""
    import gdstk

    width = 2 * half
    polygons = [p for p in merge(polygons) if min(np.ptp(p.points, axis=0)) > width]
    if not polygons:
        return []
    core = gdstk.offset(polygons, -half, join="miter", tolerance=2, precision=PRECISION, use_union=True)
    core = [p for p in core if p.area() > 0.0]
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", tolerance=2, precision=PRECISION, use_union=True)


def wide_part(layout: Layout, rule: WideRule) -> list:
    """The parts of the layer wider than rule.width_um, by tile.  The opening
    of a point depends only on metal within the width of it, so each tile is
    opened with that much of its surroundings, then cut back to the tile."""
    margin = rule.width_um + 0.01
    pieces = []
    for box in layout.tiles:
        metal = layout.window([rule.layer], box, margin)
        if not metal:
            continue
        if rule.exclude:
            metal = boolean(metal, layout.window(rule.exclude, box, margin), "not")
        pieces += clip(opening(metal, rule.width_um / 2), box)
    return pieces


def check_spacing(layout: Layout, rule: WideRule, edges: np.ndarray) -> SpacingResult:
    result = SpacingResult(rule)
    wide_edges = common_segments(boundary(wide_part(layout, rule)), edges)
    if len(wide_edges) == 0:
        result.note = f"no {rule.layer_name} line wider than {rule.width_um:g} um"
        return result
    search = SEARCH_FACTOR * rule.space_um
    smallest, close = facing_pairs(wide_edges, edges, rule.run_um, rule.space_um, search)
    if smallest is None:
        result.note = (
            f"no metal within {search:g} um facing a {rule.layer_name} line wider than "
            f"{rule.width_um:g} um over more than {rule.run_um:g} um"
        )
        return result
    result.min_space_um = smallest.space_um
    result.where = smallest.box
    seen = set()
    for pair in close:
        key = tuple(round(v, 3) for point in pair.box for v in point)
        if key in seen:
            continue
        seen.add(key)
        if len(seen) > MAX_LISTED:
            continue
        result.violations.append(
            f"{rule.name}: space {pair.space_um:.3f} um < {rule.space_um:g} um beside a {rule.layer_name} line "
            f"wider than {rule.width_um:g} um, run {pair.run_um:.3f} um, at {bbox_text(pair.box)}"
        )
    if len(seen) > MAX_LISTED:
        result.violations.append(f"{rule.name}: and {len(seen) - MAX_LISTED} more spaces below {rule.space_um:g} um")
    return result


def check_metals(layout: Layout) -> tuple:
    """Spacing results for every rule, and the names of the layers with metal."""
    results, present, outline = [], [], {}
    for rule in wide_rules():
        if rule.layer not in outline:
            pieces = []
            for box in layout.tiles:
                pieces += clip(layout.window([rule.layer], box), box)
            outline[rule.layer] = boundary(pieces)
            if pieces:
                present.append(rule.layer_name)
        edges = outline[rule.layer]
        if len(edges) == 0:
            results.append(SpacingResult(rule, note=f"no {rule.layer_name} shapes"))
        else:
            results.append(check_spacing(layout, rule, edges))
    return results, present


# --------------------------------------------------------------------------
# Command line


def run(path: Path, cell_name: str | None, out=None) -> int:
    out = out or sys.stdout
    layout = Layout(load_cell(path, cell_name))
    print(f"rolvo.rules: {path} cell {layout.cell.name}", file=out)
    undecided, violations = [], []

    lu = check_latchup(layout)
    if lu.undecidable:
        print(f"LU.b worst_um = undecidable (limit {LU_B_UM:g}): {lu.undecidable}", file=out)
        undecided.append(f"LU.b: {lu.undecidable}")
    else:
        where = f" at ({lu.where[0]:.3f}, {lu.where[1]:.3f})" if lu.where else ""
        figure = "inf" if math.isinf(lu.worst_um) else f"{lu.worst_um:.2f}"
        print(f"LU.b worst_um = {figure} (limit {LU_B_UM:g}){where}, {lu.ties} substrate tie(s)", file=out)
        violations += lu.violations

    spacing, present = check_metals(layout)
    for item in spacing:
        rule = item.rule
        limit = f"limit {rule.space_um:g}; width > {rule.width_um:g}, run > {rule.run_um:g}"
        if item.min_space_um is None:
            print(f"{rule.name} min_space_um = none ({limit}): {item.note}", file=out)
        else:
            print(f"{rule.name} min_space_um = {item.min_space_um:.3f} ({limit}) at {bbox_text(item.where)}", file=out)
        violations += item.violations
    if not present:
        undecided.append("no metal on Metal1-5 (8/0, 10/0, 30/0, 50/0, 67/0) or TopMetal2 (134/0)")

    for line in violations:
        print(line, file=out)
    if undecided:
        for line in undecided:
            print(f"undecidable: {line}", file=out)
        print("rules: ERROR", file=out)
        return 2
    if violations:
        print("rules: FAIL", file=out)
        return 1
    print("rules: PASS", file=out)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rolvo.rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default=None, help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        return run(args.gds, args.cell)
    except InputError as error:
        print(f"rolvo.rules: {error}")
        print("rules: ERROR")
        return 2
    except BrokenPipeError:  # output cut short (| head): no verdict
        sys.stdout = open(os.devnull, "w")
        return 2
    except Exception as error:  # never let a crash look like a verdict
        print(f"rolvo.rules: internal error: {type(error).__name__}: {error}")
        print("rules: ERROR")
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""Every declared guard ring is a closed tap loop around what it guards (all MOS gates of its
cell, or a passive array's resistor bodies or MiM units), contacted at most 2 um apart along
its centreline and tied to its declared net.

    python -m cuplay.checks.guard_ring tests/cases/primitives_sweep.yaml --built build
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import arguments, um
from ..build import SweepError
from .declared import declarations
from .extract import Extraction, LayoutError

MAX_GAP_NM = 2000
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
GUARDED = {"gates": "MOS gate", "resistors": "resistor body", "capacitors": "MiM unit"}


@dataclass
class Report:
    faults: list
    worst_gap_nm: float | None = None


def place(x, y):
    return f"({um(x)}, {um(y)}) um"


def inspect(gds_path, declared):
    """Faults of every ring `declared` names in the cell at `gds_path`, and the widest
    contact gap measured on any of them."""
    report = Report([])
    try:
        extraction = Extraction(gds_path)
        gates = extraction.gates() if any(ring.guards == "gates" for ring in declared.rings) else []
    except (LayoutError, RuntimeError) as error:
        report.faults = [f"{ring.kind} ring {ring.net}: cannot check: {error}" for ring in declared.rings]
        return report
    for ring in declared.rings:
        messages, gap = _ring_faults(extraction, _guarded(extraction, gates, ring.guards), ring)
        report.faults += [f"{ring.kind} ring {ring.net}: {message}" for message in messages]
        if gap is not None and (report.worst_gap_nm is None or gap > report.worst_gap_nm):
            report.worst_gap_nm = gap
    return report


def faults(gds_path, declared):
    return inspect(gds_path, declared).faults


def _guarded(extraction, gates, guards):
    """(label, box in database units) of each shape the ring must hold."""
    k = extraction.dbu_nm
    if guards == "gates":
        return [(f"{gate.model} gate", kdb.Box(*(round(v / k) for v in gate.box))) for gate in gates]
    if guards == "resistors":
        shapes = (extraction.regions["poly"] & extraction.regions["poly_res"]).merged()
    elif guards == "capacitors":
        shapes = extraction.regions["capm"].merged()
    else:
        return None
    return [(GUARDED[guards], polygon.bbox()) for polygon in shapes.each()]


def _ring_faults(extraction, targets, ring):
    if ring.kind not in IMPLANT:
        return [f"unknown ring kind {ring.kind!r}"], None
    if targets is None:
        return [f"unknown guarded kind {ring.guards!r}"], None
    if not targets:
        return [f"no {GUARDED[ring.guards]} in the cell to guard"], None
    k = extraction.dbu_nm

    # shapes to guard
    guarded = kdb.Box()
    for _, shape in targets:
        guarded += shape

    # smallest tap loop of the kind around them
    taps = (extraction.regions["tap"] & extraction.regions[IMPLANT[ring.kind]]).merged(True, 0)
    candidates = [p for p in taps.each() if p.bbox().contains(guarded.p1) and p.bbox().contains(guarded.p2)]
    if not candidates:
        return [f"ring not found: no {ring.kind} tap shape encloses the extent of every {GUARDED[ring.guards]} "
                f"{place(guarded.left * k, guarded.bottom * k)} to {place(guarded.right * k, guarded.top * k)}"], None
    polygon = min(candidates, key=lambda p: (p.bbox().area(), p.bbox().left, p.bbox().bottom))
    box = polygon.bbox()
    where = f"ring at {place(box.left * k, box.bottom * k)} to {place(box.right * k, box.top * k)}"
    found = []
    gap = None

    # net
    net = _net(extraction, polygon)
    if net != ring.net:
        found.append(f"floating ring: {where} is on net {net}, not {ring.net}")

    # loop
    if polygon.holes() != 1:
        if polygon.holes() == 0:
            found.insert(0, f"open loop: {where} has no hole")
        else:
            found.insert(0, f"{where} has {polygon.holes()} holes, expected one")
        return found, None
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))

    # guarded shapes inside the hole
    outside = [(label, shape) for label, shape in targets if not (kdb.Region(shape) - kdb.Region(hole)).is_empty()]
    if outside:
        label, shape = outside[0]
        more = f" and {len(outside) - 1} more" if len(outside) > 1 else ""
        found.append(f"device outside the loop: {label} at {place(shape.center().x * k, shape.center().y * k)}{more}")

    # contacts along the centreline
    shape = _rectangular(polygon, hole)
    if shape:
        found.append(f"ring shape not handled: {where} {shape}; contact spacing not measured")
        return found, None
    contacts = kdb.Region(polygon) & extraction.regions["licon"]
    if contacts.is_empty():
        found.append(f"no contacts on the {where}")
        return found, None
    loop = Centreline(box, hole.bbox())
    gap, start, end = loop.widest_gap([c.bbox() for c in contacts.merged().each()])
    gap *= k
    if gap > MAX_GAP_NM:
        (x0, y0), (x1, y1) = loop.point(start), loop.point(end)
        found.append(f"contact gap {um(gap)} um over {um(MAX_GAP_NM)} um, from "
                     f"{place(x0 * k, y0 * k)} to {place(x1 * k, y1 * k)} along the ring")
    return found, gap


def _net(extraction, polygon):
    """Net of the ring's tap, probed inside one convex piece of the polygon."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    k = extraction.dbu_nm
    x = sum(p.x for p in points) / len(points) * k
    y = sum(p.y for p in points) / len(points) * k
    return extraction.net_at("tap", x, y)


def _rectangular(polygon, hole):
    """Why the ring is not a rectangular band, or None when it is."""
    for name, points in (("outline", list(polygon.each_point_hull())), ("hole", list(hole.each_point_hull()))):
        corners = {(p.x, p.y) for p in points}
        box = kdb.Polygon(points).bbox()
        if len(points) != 4 or corners != {(box.left, box.bottom), (box.left, box.top),
                                           (box.right, box.bottom), (box.right, box.top)}:
            return f"has a {name} of {len(points)} corners, not a rectangle"
    return None


class Centreline:
    """Closed rectangle midway between a rectangular ring's outline and its hole, walked
    counter-clockwise from its lower-left corner."""

    def __init__(self, outline, hole):
        self.x0 = (outline.left + hole.left) / 2
        self.x1 = (outline.right + hole.right) / 2
        self.y0 = (outline.bottom + hole.bottom) / 2
        self.y1 = (outline.top + hole.top) / 2
        width, height = self.x1 - self.x0, self.y1 - self.y0
        self.length = 2 * (width + height)
        # start, axis, sense, segment range and the side's band, corners included
        self.sides = (
            (0, "x", 1, (self.x0, self.x1), (outline.left, outline.bottom, outline.right, hole.bottom)),
            (width, "y", 1, (self.y0, self.y1), (hole.right, outline.bottom, outline.right, outline.top)),
            (width + height, "x", -1, (self.x0, self.x1), (outline.left, hole.top, outline.right, outline.top)),
            (2 * width + height, "y", -1, (self.y0, self.y1), (outline.left, outline.bottom, hole.left, outline.top)),
        )

    def span(self, box):
        """Arc interval (start, end) a contact covers. On each side whose band it overlaps,
        its extent along the side is clipped to the segment; a contact wholly outside the
        centreline in a corner square reduces to that corner."""
        proper, corners = [], []
        for start, axis, sense, (lo, hi), band in self.sides:
            if box.right <= band[0] or box.left >= band[2] or box.top <= band[1] or box.bottom >= band[3]:
                continue
            a, b = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
            a, b = max(a, lo), min(b, hi)
            if a > b:
                a = b = lo if b < lo else hi
                target = corners
            else:
                target = proper
            ends = [start + (t - lo if sense > 0 else hi - t) for t in (a, b)]
            target.append((min(ends), max(ends)))
        intervals = proper or corners
        first = intervals[0][0]
        shifted = []
        for a, b in intervals:
            turn = round((first - a) / self.length) * self.length
            shifted.append((a + turn, b + turn))
        return min(a for a, _ in shifted), max(b for _, b in shifted)

    def widest_gap(self, boxes):
        """Largest uncovered arc between neighbouring contacts, wrapping from the last to
        the first, as (gap, start, end)."""
        spans = sorted((a % self.length, a % self.length + (b - a)) for a, b in map(self.span, boxes))
        merged = []
        for a, b in spans:
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        while len(merged) > 1 and merged[-1][1] - self.length >= merged[0][0]:
            a, b = merged.pop(0)
            merged[-1][1] = max(merged[-1][1], b + self.length)
        if merged[-1][1] - merged[0][0] >= self.length:
            return 0.0, merged[0][0], merged[0][0]
        gaps = [(merged[i + 1][0] - merged[i][1], merged[i][1], merged[i + 1][0]) for i in range(len(merged) - 1)]
        gaps.append((merged[0][0] + self.length - merged[-1][1], merged[-1][1], merged[0][0]))
        return max(gaps)

    def point(self, arc):
        """Centreline point at an arc length from the lower-left corner."""
        arc %= self.length
        for start, axis, sense, (lo, hi), _ in reversed(self.sides):
            if arc >= start:
                t = lo + (arc - start) if sense > 0 else hi - (arc - start)
                if axis == "x":
                    return t, self.y0 if sense > 0 else self.y1
                return (self.x1 if sense > 0 else self.x0), t
        raise ValueError(f"arc {arc} is off the centreline")


def main(argv=None):
    args = arguments("guard_ring", argv)
    try:
        cells = [d for d in declarations(args.sweep) if d.rings]
    except (SweepError, KeyError) as error:
        print(f"guard ring: error: {args.sweep}: cannot load: {error}", file=sys.stderr)
        return 2
    if not cells:
        print(f"guard ring: error: no cell of {args.sweep} declares a ring", file=sys.stderr)
        return 2

    failed = False
    worst = None
    for declared in cells:
        report = inspect(Path(args.built) / "gds" / f"{declared.name}.gds", declared)
        for message in report.faults:
            print(f"guard ring: FAIL {declared.name}: {message}")
        failed = failed or bool(report.faults)
        if report.worst_gap_nm is not None and (worst is None or report.worst_gap_nm > worst[0]):
            worst = (report.worst_gap_nm, declared.name)
    if failed:
        return 1

    rings = sum(len(d.rings) for d in cells)
    print(f"guard ring: pass, {rings} rings of {len(cells)} cells, worst contact gap "
          f"{um(worst[0])} um in {worst[1]} (bound {um(MAX_GAP_NM)} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

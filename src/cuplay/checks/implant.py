"""The n/p implant rules of the kit's periphery rules (section "n/psd") that sign-off's decks
let through, on every sweep cell's flattened layout.

    python -m cuplay.checks.implant tests/cases/primitives_sweep.yaml --built build

A diffusion or tap takes its kind from the n-well: diff in it is p-diff and outside it n-diff;
tap in it is n-tap and outside it p-tap. Rules checked:

| Rule | What | Kinds |
|---|---|---|
| n/psd.9 | covered by its own implant | p-diff, p-tap, n-tap |
| n/psd.8 | not under the opposite implant | p-tap, n-tap |
| n/psd.5a, 5b | enclosed by its own implant by 0.125 um | all four |
| n/psd.7 | 0.13 um from the opposite implant | all four |
| n/psd.10a, 10b, 11 | implant area 0.265 (nsdm), 0.255 (psdm), hole 0.265 um^2 | nsdm, psdm |

Left to the decks, where planted copies showed them caught: an n-diff without nsdm (Magic
reads it as p-diff, outside the n-well) and an opposite implant over diffusion (the KLayout
deck's nsdm_psdm_overlap, Magic's well rules). Butting diff and tap, whose shared edge the
rules exempt, is refused rather than judged.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech
from . import arguments, cell_names, um
from .extract import LayoutError, read

ENCLOSURE_NM = 125                      # n/psd.5a, 5b
SPACING_NM = 130                        # n/psd.7
MIN_AREA_UM2 = {"nsdm": 0.265, "psdm": 0.255}   # n/psd.10a, 10b
MIN_HOLE_UM2 = 0.265                    # n/psd.11
MEASURED_NM = 1000                      # enclosure and spacing are measured up to here

# kind: (layer, inside the n-well, own implant, opposite implant, covered here)
KINDS = {
    "n-diff": ("diff", False, "nsdm", "psdm", False),
    "p-diff": ("diff", True, "psdm", "nsdm", True),
    "p-tap": ("tap", False, "psdm", "nsdm", True),
    "n-tap": ("tap", True, "nsdm", "psdm", True),
}
LAYERS = ("nwell", "diff", "tap", "nsdm", "psdm")


@dataclass
class Report:
    faults: list = field(default_factory=list)
    worst_uncovered_um2: float | None = None       # largest uncovered piece of any kind
    least_enclosure_nm: float | None = None        # None: every edge at MEASURED_NM or more
    least_spacing_nm: float | None = None


def _box(box, k):
    return f"({um(box.left * k)}, {um(box.bottom * k)}) to ({um(box.right * k)}, {um(box.top * k)}) um"


def _at(pair, k):
    """Middle of the diffusion's or tap's edge of an edge pair."""
    middle = pair.second.bbox().center()
    return f"({um(middle.x * k)}, {um(middle.y * k)}) um"


def _least(current, value):
    return value if current is None or value < current else current


def inspect(gds_path):
    """Faults and figures of the cell at `gds_path`."""
    report = Report()
    try:
        layout, top = read(gds_path)
    except LayoutError as error:
        report.faults.append(f"cannot check: {error}")
        return report
    k = round(layout.dbu * 1000, 6)
    regions = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
               for name in LAYERS}
    if (regions["diff"] + regions["tap"]).is_empty():
        report.faults.append("cannot check: no diffusion or tap in the cell")
        return report

    butting = regions["diff"].edges() & regions["tap"].edges()
    if not butting.is_empty():
        report.faults.append(f"diff and tap butt at {_box(butting.bbox(), k)}; butting edges are not handled")
        return report

    nwell = regions["nwell"]
    for kind, (layer, in_well, own, opposite, covered) in KINDS.items():
        region = regions[layer] & nwell if in_well else regions[layer] - nwell
        if region.is_empty():
            continue
        if covered:
            pieces = sorted(((p.area() * k * k / 1e6, p) for p in (region - regions[own]).merged().each()),
                            key=lambda item: (-item[0], item[1].bbox().left, item[1].bbox().bottom))
            for area, polygon in pieces:
                report.faults.append(f"{kind} not covered by {own} (n/psd.9): {area:.4f} um^2 at "
                                     f"{_box(polygon.bbox(), k)}")
            if pieces:
                worst = pieces[0][0]
                if report.worst_uncovered_um2 is None or worst > report.worst_uncovered_um2:
                    report.worst_uncovered_um2 = worst
        if layer == "tap":
            under = (region & regions[opposite]).merged()
            if not under.is_empty():
                report.faults.append(f"{kind} under {opposite} (n/psd.8): {under.area() * k * k / 1e6:.4f} um^2 "
                                     f"at {_box(under.bbox(), k)}")
        limit = round(MEASURED_NM / k)
        for pairs, rule, bound, name in (
                (regions[own].enclosing_check(region, limit), "n/psd.5", ENCLOSURE_NM, "enclosure"),
                (regions[opposite].separation_check(region, limit), "n/psd.7", SPACING_NM, "spacing")):
            for pair in pairs.each():
                distance = pair.distance() * k
                if name == "enclosure":
                    report.least_enclosure_nm = _least(report.least_enclosure_nm, distance)
                else:
                    report.least_spacing_nm = _least(report.least_spacing_nm, distance)
            short = [p for p in pairs.each() if p.distance() * k < bound]
            if short:
                least = min(short, key=lambda p: (p.distance(), p.second.bbox().left, p.second.bbox().bottom))
                what = f"{own} enclosure of {kind}" if name == "enclosure" else f"{opposite} to {kind}"
                report.faults.append(f"{what} {um(least.distance() * k)} um, under {um(bound)} um ({rule}), "
                                     f"{len(short)} edges, least at {_at(least, k)} on the {kind}'s edge")

    for implant in ("nsdm", "psdm"):
        region = regions[implant]
        for polygon in region.each():
            area_um2 = polygon.area() * k * k / 1e6
            if area_um2 < MIN_AREA_UM2[implant]:
                report.faults.append(f"{implant} area {area_um2:.4f} um^2, under {MIN_AREA_UM2[implant]} um^2 "
                                     f"(n/psd.10) at {_box(polygon.bbox(), k)}")
        for hole in region.holes().each():
            area_um2 = hole.area() * k * k / 1e6
            if area_um2 < MIN_HOLE_UM2:
                report.faults.append(f"{implant} hole {area_um2:.4f} um^2, under {MIN_HOLE_UM2} um^2 "
                                     f"(n/psd.11) at {_box(hole.bbox(), k)}")
    return report


def main(argv=None):
    args = arguments("implant", argv)
    names = cell_names("implant", args.sweep)
    if names is None:
        return 2

    reports = {name: inspect(Path(args.built) / "gds" / f"{name}.gds") for name in names}
    failed = False
    for name, report in reports.items():
        for message in report.faults:
            print(f"implant: FAIL {name}: {message}")
        failed = failed or bool(report.faults)
    if failed:
        return 1

    def least(found):
        return f"{um(found[0])} um in {found[1]}" if found else f"at least {um(MEASURED_NM)} um"

    enclosure, spacing = least_figures(reports)
    print(f"implant: pass, {len(names)} cells, least enclosure {least(enclosure)} (bound {um(ENCLOSURE_NM)} um), "
          f"least spacing to the opposite implant {least(spacing)} (bound {um(SPACING_NM)} um)")
    return 0


def least_figures(reports):
    """(value, cell) of the least enclosure and the least spacing over `reports` (name: Report),
    each None where no cell has one under MEASURED_NM."""
    picks = []
    for attribute in ("least_enclosure_nm", "least_spacing_nm"):
        found = [(getattr(r, attribute), name) for name, r in reports.items() if getattr(r, attribute) is not None]
        picks.append(min(found) if found else None)
    return tuple(picks)


if __name__ == "__main__":
    sys.exit(main())

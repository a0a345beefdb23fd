"""Matched groups as drawn: every member's fingers and device type, common centroid, and a
dummy at both ends of every row that holds a member.

    python -m cuplay.checks.centroid tests/cases/primitives_sweep.yaml --built build
"""

import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

from .. import tech
from . import arguments
from ..build import SweepError
from .declared import declarations
from .extract import Extraction, LayoutError

# Float noise of the area-weighted mean only; one whole grid step passes.
TOLERANCE_NM = 1e-6


@dataclass
class Verdict:
    faults: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)   # (group, label) -> (x, y) nm
    spread: tuple = None                            # worst (difference nm, group, label, label)


def traced_ends(gates):
    """Each gate's channel nets, followed through series fingers to labelled nets."""
    touching = {}
    for index, gate in enumerate(gates):
        for net in gate.channel:
            touching.setdefault(net, []).append(index)

    def trace(current, net):
        seen = {current}
        while net.startswith("$"):
            others = [index for index in touching[net] if index != current]
            if len(others) != 1 or others[0] in seen:
                return net
            current = others[0]
            seen.add(current)
            net = gates[current].drain if gates[current].source == net else gates[current].source
        return net

    return [frozenset((trace(index, gate.source), trace(index, gate.drain)))
            for index, gate in enumerate(gates)]


def weighted_centroid(fingers):
    area = sum(gate.area_nm2 for gate in fingers)
    return (sum(gate.area_nm2 * gate.cx_nm for gate in fingers) / area,
            sum(gate.area_nm2 * gate.cy_nm for gate in fingers) / area)


def match_members(group, gates, ends, verdict):
    """Gate indices of each member of `group`, with a fault for every miscount or wrong type."""
    found = {}
    for member in group.members:
        indices = [index for index, gate in enumerate(gates)
                   if gate.gate == member.gate and ends[index] == member.ends]
        found[member.label] = indices
        where = (f"group {group.name} member {member.label} "
                 f"(gate {member.gate}, ends {'/'.join(sorted(member.ends))})")
        if not indices:
            verdict.faults.append(f"{where}: no gate found, {member.count} fingers declared")
        elif len(indices) != member.count:
            verdict.faults.append(f"{where}: {len(indices)} fingers found, {member.count} declared")
        wrong = sorted({gates[index].model for index in indices} - {member.model})
        if wrong:
            verdict.faults.append(f"{where}: drawn as {', '.join(wrong)}, declared {member.model}")
    return found


def compare_centroids(group, gates, found, verdict):
    centre = {label: weighted_centroid([gates[index] for index in indices])
              for label, indices in found.items()}
    verdict.centroids.update({(group.name, label): xy for label, xy in centre.items()})
    pairs = []
    for first, second in combinations(sorted(centre), 2):
        dx = abs(centre[first][0] - centre[second][0])
        dy = abs(centre[first][1] - centre[second][1])
        pairs.append((max(dx, dy), dx, dy, first, second))
    if not pairs:
        return
    worst, dx, dy, first, second = max(pairs)
    if verdict.spread is None or worst > verdict.spread[0]:
        verdict.spread = (worst, group.name, first, second)
    if worst > tech.GRID_NM + TOLERANCE_NM:
        verdict.faults.append(f"group {group.name}: centroids of {first} and {second} differ by "
                              f"{dx:.1f} nm in x and {dy:.1f} nm in y, over one {tech.GRID_NM} nm grid step")


def check_row_ends(row, gates, owners, verdict):
    indices = [index for index, gate in enumerate(gates) if gate.row == row]
    xs = [gates[index].cx_nm for index in indices]
    ys = [gates[index].cy_nm for index in indices]
    if max(xs) - min(xs) >= max(ys) - min(ys):
        names, position = ("left", "right"), (lambda index: gates[index].cx_nm)
    else:
        names, position = ("bottom", "top"), (lambda index: gates[index].cy_nm)
    for name, index in zip(names, (min(indices, key=position), max(indices, key=position))):
        gate = gates[index]
        at = f"gate {gate.gate} at ({gate.cx_nm:.0f}, {gate.cy_nm:.0f}) nm"
        if index in owners:
            verdict.faults.append(f"row {row}: no dummy at the {name} end, {at} is a finger of {owners[index]}")
        elif not gate.shorted:
            verdict.faults.append(f"row {row}: no dummy at the {name} end, {at} is not shorted "
                                  f"({gate.source}/{gate.drain})")


def inspect(gds_path, declared):
    """Faults and member centroids of one cell against its declared groups."""
    verdict = Verdict()
    if not declared.groups:
        return verdict
    try:
        gates = Extraction(gds_path).gates()
    except LayoutError as error:
        verdict.faults.append(str(error))
        return verdict

    ends = traced_ends(gates)
    owners = {}
    for group in declared.groups:
        if not group.members:
            verdict.faults.append(f"group {group.name} declares no members")
            continue
        found = match_members(group, gates, ends, verdict)
        for label, indices in found.items():
            for index in indices:
                owners.setdefault(index, f"{group.name}.{label}")
        if group.centroid and all(found.values()):
            compare_centroids(group, gates, found, verdict)

    for row in sorted({gates[index].row for index in owners}):
        check_row_ends(row, gates, owners, verdict)
    return verdict


def faults(gds_path, declared):
    return inspect(gds_path, declared).faults


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    args = arguments("centroid", argv)
    try:
        cells = declarations(args.sweep)
    except SweepError as error:
        print(f"centroid: error: {args.sweep}: {error}", file=sys.stderr)
        return 2

    failed = False
    worst = None
    for declared in cells:
        gds = Path(args.built) / "gds" / f"{declared.name}.gds"
        try:
            verdict = inspect(gds, declared)
        except Exception as error:
            # Any other extraction error still counts against the cell rather than aborting the run.
            verdict = Verdict([f"check crashed: {type(error).__name__}: {error}"])
        for message in verdict.faults:
            print(f"centroid: FAIL {declared.name}: {message}")
            failed = True
        if verdict.spread and (worst is None or verdict.spread[0] > worst[0]):
            worst = verdict.spread + (declared.name,)
    if failed:
        return 1

    grouped = [declared for declared in cells if declared.groups]
    groups = sum(len(declared.groups) for declared in grouped)
    if worst is None:
        spread = "no common-centroid group"
    else:
        difference, group, first, second, name = worst
        spread = (f"worst centroid difference {difference:.1f} nm in {name} {group} "
                  f"({first}/{second}, bound {tech.GRID_NM} nm)")
    print(f"centroid: pass, {counted(groups, 'group')} in {counted(len(grouped), 'cell')}, {spread}; "
          f"{len(cells) - len(grouped)} of {len(cells)} cells declare no group and were not checked")
    return 0


if __name__ == "__main__":
    sys.exit(main())

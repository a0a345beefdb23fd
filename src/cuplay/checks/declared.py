"""Matched groups and rings that each sweep cell's parameters declare, for the own checks."""

from dataclasses import dataclass

from ..build import SweepError, load_sweep


@dataclass(frozen=True)
class Member:
    """Fingers of one device of a matched group, found in the layout by their nets.

    `ends` are the channel's two nets; where a finger sits in a series stack, the chain is
    followed through unlabelled nets to the labelled nets at its ends."""
    label: str
    model: str
    gate: str
    ends: frozenset
    count: int


@dataclass(frozen=True)
class Group:
    name: str
    members: tuple
    centroid: bool          # common centroid: every member's gate-area centroid agrees


@dataclass(frozen=True)
class Ring:
    kind: str               # "ptap" or "ntap"
    net: str
    guards: str = "gates"   # what the loop must hold: "gates", "resistors" or "capacitors"


@dataclass(frozen=True)
class Declared:
    name: str
    groups: tuple
    rings: tuple


# rings of the passive arrays, by what they hold; the PNP's p-tap is a mesh, not a ring
PASSIVES = {"resistor_array": "resistors", "mim_array": "capacitors", "pnp_array": None}


def _member(label, point, gate, ends, count):
    return Member(label, point.device, gate, frozenset(ends), count)


def declare(generator, point, earlier):
    """Groups and rings of one sweep point; `earlier` maps names to earlier declarations."""
    if generator == "guard_ring":
        if point.around not in earlier:
            raise SweepError(f"{point.name}: around = {point.around!r} is not an earlier cell")
        inner = earlier[point.around]
        return Declared(point.name, inner.groups, inner.rings + (Ring(point.kind, point.net),))
    if generator in PASSIVES:
        guards = PASSIVES[generator]
        return Declared(point.name, (), () if guards is None else (Ring(point.ring, "B", guards),))
    rings = () if point.ring == "none" else (Ring(point.ring, "B"),)
    groups = ()
    if generator == "diff_pair":
        groups = (Group("pair", (
            _member("A", point, "GA", ("DA", "S"), point.fingers),
            _member("B", point, "GB", ("DB", "S"), point.fingers)),
            point.pattern == "common_centroid"),)
    elif generator == "mirror":
        groups = (Group("mirror", (
            _member("in", point, "IN", ("IN", "S"), point.fingers),
            _member("out", point, "IN", ("OUT", "S"), point.fingers * point.ratio)),
            point.pattern == "common_centroid"),)
    elif generator == "cascode_stack" and point.kind == "lv_mirror":
        centroid = point.pattern == "common_centroid"
        out = point.fingers * point.ratio
        groups = (
            Group("sources", (
                _member("in", point, "IN", ("IN", "S"), point.fingers),
                _member("out", point, "IN", ("OUT", "S"), out)), centroid),
            Group("cascodes", (
                _member("in", point, "GC", ("IN", "S"), point.fingers),
                _member("out", point, "GC", ("OUT", "S"), out)), centroid))
    return Declared(point.name, groups, rings)


def declarations(sweep):
    """Declared groups and rings of every cell of a sweep file, in its order."""
    found = {}
    for generator, point in load_sweep(sweep):
        found[point.name] = declare(generator, point, found)
    return list(found.values())

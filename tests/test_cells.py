import re
from pathlib import Path

import pytest

from cuplay import primitives
from cuplay.build import build, load_sweep
from cuplay.checks import view_size
from cuplay.layout import Cell
from cuplay.params import CascodeParams, DiffPairParams, GuardRingParams, MirrorParams, TransistorParams
from cuplay.primitives.mos import stack_row, strip_kinds

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "tests/cases/primitives_sweep.yaml"


def centroid(gates, label):
    places = [i for i, g in enumerate(gates) if g == label]
    return sum(places) / len(places)


@pytest.mark.parametrize("fingers", [2, 4, 6, 10])
def test_common_centroid_is_centred(fingers):
    gates = primitives.pair_pattern(fingers, "common_centroid")
    assert gates.count("A") == gates.count("B") == fingers
    assert centroid(gates, "A") == centroid(gates, "B")
    strip_kinds(gates)


@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 5])
def test_interdigitated_shares_diffusion(fingers):
    gates = primitives.pair_pattern(fingers, "interdigitated")
    assert gates.count("A") == gates.count("B") == fingers
    kinds = strip_kinds(gates)
    assert len(kinds) == 2 * fingers + 1


def test_strips_alternate():
    assert strip_kinds(list("AAA")) == ["S", "A", "S", "A"]
    assert strip_kinds(list("AB")) == ["A", "S", "B"]
    assert strip_kinds(list("ABBA")) == ["A", "S", "B", "S", "A"]
    with pytest.raises(ValueError, match="cannot share"):
        strip_kinds(list("ABAB"))


def test_refuses_off_grid_shape():
    cell = Cell("x")
    with pytest.raises(ValueError, match="grid"):
        cell.rect("met1", 0, 0, 142, 300)
    with pytest.raises(KeyError):
        cell.rect("met9", 0, 0, 140, 300)


def test_netlist_counts_every_finger_and_dummy():
    p = TransistorParams(name="t", device="nfet_01v8", w=1.0, l=0.5, fingers=3, multiplier=2, dummies=2,
                         ring="ptap")
    cell = primitives.transistor(p)
    assert sum(not d.dummy for d in cell.devices) == 6
    assert sum(d.dummy for d in cell.devices) == 8
    # dummies carry one net on drain, gate and source
    assert all(d.drain == d.gate == d.source for d in cell.devices if d.dummy)
    pair = primitives.diff_pair(DiffPairParams(name="p", device="pfet_01v8_lvt", w=5.0, l=0.5, fingers=10,
                                               pattern="common_centroid", dummies=1, ring="ntap"))
    drains = [d.drain for d in pair.devices if not d.dummy]
    assert drains.count("DA") == drains.count("DB") == 10
    assert {d.source for d in pair.devices if not d.dummy} == {"S"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    build(SWEEP, out)
    return out


def test_views_are_small_and_plain(built):
    names = [point.name for _, point in load_sweep(SWEEP)]
    assert view_size.faults(built, names) == []
    for point in load_sweep(SWEEP):
        name = point[1].name
        text = (built / "spice" / f"{name}.spice").read_text()
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
        ports = re.search(rf"^\.subckt {name} (.+)$", text, re.MULTILINE).group(1).split()
        pins = re.findall(r"^  PIN (\S+)$", (built / "lef" / f"{name}.lef").read_text(), re.MULTILINE)
        assert pins == ports


def test_rows_and_strips_are_drawn_once():
    p = TransistorParams(name="t", device="pfet_01v8_lvt", w=10.0, l=0.5, fingers=10, multiplier=4,
                         dummies=2, ring="ntap")
    cell = primitives.transistor(p)
    [row] = [ref for ref in cell.refs if ref.cell.name == "t_row"]
    assert (row.columns, row.rows) == (1, 4)
    strips = {ref.cell.name: ref for ref in row.cell.refs if ref.cell.name.startswith("t_row_")}
    # eleven strips alternate source and drain; two outer dummy strips at each end
    assert (strips["t_row_s"].columns, strips["t_row_d0"].columns) == (6, 5)
    assert sum(ref.columns for ref in row.cell.refs if ref.cell.name == "t_row_x") == 4


def test_guard_ring_places_the_wrapped_cell():
    inner = primitives.transistor(TransistorParams(name="n", device="nfet_01v8", w=2.0, l=0.5, fingers=4,
                                                   dummies=1, ring="ptap"))
    cell = primitives.guard_ring(GuardRingParams(name="g", kind="ntap", around="n"), inner)
    assert [ref.cell for ref in cell.refs].count(inner) == 1
    assert cell.devices == inner.devices
    assert {pin.net for pin in cell.pins} == {"D", "G", "S", "B", "GR"}


@pytest.mark.parametrize("a, ratio", [(2, 1), (2, 3), (2, 4), (4, 2), (4, 7), (6, 5), (8, 8), (2, 8)])
def test_ratio_pattern_common_centroid(a, ratio):
    units = primitives.ratio_pattern(a, a * ratio, "common_centroid")
    assert units.count("A") == a and units.count("B") == a * ratio
    assert units == units[::-1]
    strip_kinds(units)


@pytest.mark.parametrize("a, ratio", [(1, 1), (1, 8), (3, 1), (3, 2), (5, 3), (2, 5)])
def test_ratio_pattern_interdigitated(a, ratio):
    units = primitives.ratio_pattern(a, a * ratio, "interdigitated")
    assert units.count("A") == a and units.count("B") == a * ratio
    strip_kinds(units)


def test_ratio_pattern_spreads_the_reference():
    assert "".join(primitives.ratio_pattern(4, 8, "common_centroid")) == "BBAABBBBAABB"
    assert "".join(primitives.ratio_pattern(2, 2, "common_centroid")) == "BAAB"
    with pytest.raises(ValueError, match="even"):
        primitives.ratio_pattern(3, 6, "common_centroid")


def test_mirror_reference_is_diode_connected():
    p = MirrorParams(name="m", device="nfet_01v8", w=1.0, l=1.0, fingers=2, ratio=3,
                     pattern="common_centroid", dummies=1)
    cell = primitives.mirror(p)
    mains = [d for d in cell.devices if not d.dummy]
    assert sum(d.drain == "IN" and d.gate == "IN" for d in mains) == 2
    assert sum(d.drain == "OUT" and d.gate == "IN" for d in mains) == 6
    assert {d.source for d in mains} == {"S"}


def test_stack_row_pairs_each_unit_around_an_inner_strip():
    gates, strips = stack_row(list("AABB"), {"A": "Ag", "B": "Bg"}, {"A": "Ac", "B": "Bc"})
    assert gates == ["Ag", "Ac", "Ac", "Ag", "Bg", "Bc", "Bc", "Bg"]
    assert strips == ["S", "X", "A", "X", "S", "X", "B", "X", "S"]


def test_cascode_stack_nets():
    p = CascodeParams(name="c", device="nfet_01v8", w=2.0, l=1.0, l_cascode=0.5, fingers=3, dummies=1)
    mains = [d for d in primitives.cascode_stack(p).devices if not d.dummy]
    sources = [d for d in mains if d.gate == "G"]
    cascodes = [d for d in mains if d.gate == "GC"]
    assert len(sources) == len(cascodes) == 3
    assert all(d.source == "S" and d.drain.startswith("X") and d.l_nm == 1000 for d in sources)
    assert all(d.drain == "D" and d.source.startswith("X") and d.l_nm == 500 for d in cascodes)
    assert {d.drain for d in sources} == {d.source for d in cascodes}


def test_lv_mirror_reference_is_diode_connected():
    p = CascodeParams(name="c", kind="lv_mirror", device="pfet_01v8", w=1.0, l=1.0, fingers=1,
                      ratio=2, pattern="interdigitated", dummies=1)
    mains = [d for d in primitives.cascode_stack(p).devices if not d.dummy]
    inner = {d.drain: d for d in mains if d.gate == "IN"}
    assert sorted(c.drain for c in mains if c.gate == "GC") == ["IN", "OUT", "OUT"]
    assert all(c.source in inner for c in mains if c.gate == "GC")
    assert {d.source for d in inner.values()} == {"S"}

import random

import gdstk
import pytest

from cuplay import tech
from cuplay.checks import centroid
from cuplay.checks.declared import Declared, Group, Member
from cuplay.checks.extract import Extraction

STRIP = 400
LENGTH = 150
IMPLANTS = {"n": ("nsdm",), "p": ("psdm", "nwell"), "lvt": ("psdm", "nwell", "lvtn")}


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = tech.LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def contact(cell, x, y, net):
    box(cell, "licon", x - 85, y - 85, x + 85, y + 85)
    box(cell, "li1", x - 125, y - 125, x + 125, y + 125)
    number, datatype = tech.LABELS["li1"]
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=datatype))


def draw_row(cell, items, x, y, width, kind):
    """Strips and fingers alternate, strips first. An item is a net, or (net, size in nm);
    a strip of net None is left uncontacted."""
    start = x
    for index, item in enumerate(items):
        finger = index % 2 == 1
        net, size = item if isinstance(item, tuple) else (item, LENGTH if finger else STRIP)
        if finger:
            box(cell, "poly", x, y - 130, x + size, y + width + 300)
            box(cell, "poly", x + size / 2 - 150, y + width + 300, x + size / 2 + 150, y + width + 600)
            contact(cell, x + size / 2, y + width + 450, net)
        elif net is not None:
            contact(cell, x + size / 2, y + width / 2, net)
        x += size
    box(cell, "diff", start, y, x, y + width)
    for layer in IMPLANTS[kind]:
        box(cell, layer, start - 200, y - 200, x + 200, y + width + 200)


def write(path, *rows, kind="n"):
    """Each row is an item list, or (items, x, y, width) for a row placed by hand."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cell")
    for row in rows:
        items, x, y, width = row if isinstance(row, tuple) else (row, 0, 0, 1000)
        draw_row(cell, items, x, y, width, kind)
    library.write_gds(str(path))
    return path


def member(label, gate, ends, count, model="nfet_01v8"):
    return Member(label, model, gate, frozenset(ends), count)


def declared(*members, centroid=True):
    return Declared("cell", (Group("pair", members, centroid),), ())


A = member("A", "GA", ("DA", "S"), 2)
B = member("B", "GB", ("DB", "S"), 2)


def abba(nudge=0):
    """A B B A between dummies; `nudge` widens the strip before the second A finger."""
    return ["DA", "DA", "DA", "GA", "S", "GB", "DB", "GB", ("S", STRIP + nudge), "GA", "DA", "DA", "DA"]


def test_clean_common_centroid_pair_passes(tmp_path):
    verdict = centroid.inspect(write(tmp_path / "a.gds", abba()), declared(A, B))
    assert verdict.faults == []
    assert verdict.centroids[("pair", "A")] == verdict.centroids[("pair", "B")]


@pytest.mark.parametrize("order", [(A, B), (B, A)], ids=["AB", "BA"])
@pytest.mark.parametrize("nudge, passes", [(10, True), (20, False)], ids=["5nm", "10nm"])
def test_one_grid_step_passes_and_two_fail(tmp_path, order, nudge, passes):
    found = centroid.faults(write(tmp_path / "a.gds", abba(nudge)), declared(*order))
    if passes:
        assert found == []
    else:
        assert found == ["group pair: centroids of A and B differ by 10.0 nm in x and 0.0 nm in y, "
                         "over one 5 nm grid step"]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_three_members_in_either_order(tmp_path, reverse):
    # Finger centres at x 475, 1025 and 1775 nm: A-B 550, B-C 750, A-C 1300.
    members = [member("A", "GA", ("S", "X"), 1), member("B", "GB", ("X", "Y"), 1),
               member("C", "GC", ("Y", "Z"), 1)]
    if reverse:
        members.reverse()
    verdict = centroid.inspect(write(tmp_path / "a.gds", ["S", "GA", "X", "GB", ("Y", 600), "GC", "Z"]),
                               declared(*members))
    assert verdict.spread == (1300.0, "pair", "A", "C")
    assert "group pair: centroids of A and C differ by 1300.0 nm in x and 0.0 nm in y, " \
           "over one 5 nm grid step" in verdict.faults


def test_group_without_members_fails(tmp_path):
    assert centroid.faults(write(tmp_path / "a.gds", abba()), declared()) == ["group pair declares no members"]


def test_finger_count_that_differs_fails(tmp_path):
    found = centroid.faults(write(tmp_path / "a.gds", abba()), declared(member("A", "GA", ("DA", "S"), 3), B))
    assert found == ["group pair member A (gate GA, ends DA/S): 2 fingers found, 3 declared"]


def test_member_without_gates_fails(tmp_path):
    found = centroid.faults(write(tmp_path / "a.gds", abba()),
                            declared(A, B, member("C", "GC", ("DC", "S"), 2)))
    assert found == ["group pair member C (gate GC, ends DC/S): no gate found, 2 fingers declared"]


@pytest.mark.parametrize("kind, expected", [
    ("lvt", []),
    ("p", ["group pair member A (gate GA, ends DA/S): drawn as pfet_01v8, declared pfet_01v8_lvt",
           "group pair member B (gate GB, ends DB/S): drawn as pfet_01v8, declared pfet_01v8_lvt"]),
])
def test_lvt_pair_needs_lvtn(tmp_path, kind, expected):
    lvt = [member(m.label, m.gate, m.ends, m.count, "pfet_01v8_lvt") for m in (A, B)]
    assert centroid.faults(write(tmp_path / "a.gds", abba(), kind=kind), declared(*lvt)) == expected


@pytest.mark.parametrize("end, items, finger", [
    ("left", abba()[2:], "(475, 500)"),
    ("right", abba()[:-2], "(2675, 500)"),
])
def test_row_end_without_dummy_fails(tmp_path, end, items, finger):
    found = centroid.faults(write(tmp_path / "a.gds", items), declared(A, B))
    assert found == [f"row 0: no dummy at the {end} end, gate GA at {finger} nm is a finger of pair.A"]


def test_row_end_finger_that_is_not_shorted_fails(tmp_path):
    found = centroid.faults(write(tmp_path / "a.gds", ["S", "DA"] + abba()[2:]), declared(A, B))
    assert found == ["row 0: no dummy at the left end, gate DA at (475, 500) nm is not shorted (S/DA)"]


def test_stacked_fingers_are_traced_to_labelled_ends(tmp_path):
    stack = ["S", "S", "S", "GA", None, "GC", "DA", "DA", "DA"]
    path = write(tmp_path / "a.gds", stack)
    gates = {gate.gate: gate for gate in Extraction(path).gates()}
    shared = gates["GA"].channel & gates["GC"].channel
    assert len(shared) == 1 and next(iter(shared)).startswith("$")
    members = (member("source", "GA", ("DA", "S"), 1), member("cascode", "GC", ("DA", "S"), 1))
    assert centroid.faults(path, declared(*members, centroid=False)) == []


def test_centroid_by_hand(tmp_path):
    # Finger 1: x 925..1075, y 0..1000, area 150000 nm2, centre (1000, 500).
    # Finger 2: x 2250..2750, y 2450..3050, area 300000 nm2, centre (2500, 2750).
    # x = (1000 * 150000 + 2500 * 300000) / 450000 = 2000
    # y = (500 * 150000 + 2750 * 300000) / 450000 = 2000
    path = write(tmp_path / "a.gds", (["S", "GA", "DA"], 525, 0, 1000),
                 (["S", ("GA", 500), "DA"], 1850, 2450, 600))
    verdict = centroid.inspect(path, declared(A))
    assert verdict.centroids[("pair", "A")] == pytest.approx((2000, 2000), abs=1e-9)


def test_missing_gds_fails(tmp_path):
    found = centroid.faults(tmp_path / "absent.gds", declared(A, B))
    assert len(found) == 1 and "no such GDS" in found[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    found = centroid.faults(path, declared(A, B))
    assert len(found) == 1 and "cannot read" in found[0]


SWEEP = """\
cells:
  - generator: diff_pair
    name: dp
    device: nfet_01v8
    w: 1.0
    l: 0.15
    fingers: 2
    pattern: common_centroid
  - generator: transistor
    name: single
    device: nfet_01v8
    w: 1.0
    l: 0.15
    fingers: 1
"""


def run(tmp_path, items=None):
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text(SWEEP)
    (tmp_path / "built/gds").mkdir(parents=True)
    if items is not None:
        write(tmp_path / "built/gds/dp.gds", items)
    return centroid.main([str(sweep), "--built", str(tmp_path / "built")])


def test_cli_passes(tmp_path, capsys):
    assert run(tmp_path, abba(10)) == 0
    assert capsys.readouterr().out == (
        "centroid: pass, 1 group in 1 cell, worst centroid difference 5.0 nm in dp pair (A/B, bound 5 nm); "
        "1 of 2 cells declare no group and were not checked\n")


@pytest.mark.parametrize("items, message", [
    (abba(20), "centroid: FAIL dp: group pair: centroids of A and B differ by 10.0 nm"),
    (None, "centroid: FAIL dp: {built}/gds/dp.gds: no such GDS"),
])
def test_cli_fails(tmp_path, capsys, items, message):
    assert run(tmp_path, items) == 1
    assert capsys.readouterr().out.startswith(message.format(built=tmp_path / "built"))


def test_cli_refuses_a_garbled_sweep(tmp_path, capsys):
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text("cells: [\n")
    assert centroid.main([str(sweep), "--built", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("centroid: error: ")

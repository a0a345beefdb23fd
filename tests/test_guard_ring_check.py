import random

import gdstk
import pytest

from cuplay import tech
from cuplay.checks import guard_ring
from cuplay.checks.declared import Declared, Ring
from drawing import rect, write

CUT = 170
BAND = 410
HOLE = (0, 0, 8000, 6000)
SIDES = ("bottom", "top", "left", "right")


def row(*gaps, start=170, stop=7830):
    """Left edges of cuts from `start`, 340 nm apart except for the given gaps in turn."""
    edges, x, queue = [], start, list(gaps)
    while x + CUT <= stop:
        edges.append(x)
        x += CUT + (queue.pop(0) if queue else 340)
    return edges


def ring(cell, hole=HOLE, kind="ptap", net="B", sides=SIDES, bottom=None, mcons=True):
    """Tap band round `hole`, horizontal sides over the corners, cut rows centred on the band."""
    x0, y0, x1, y1 = hole
    ox0, oy0, ox1, oy1 = x0 - BAND, y0 - BAND, x1 + BAND, y1 + BAND
    bands = {"bottom": (ox0, oy0, ox1, y0), "top": (ox0, y1, ox1, oy1),
             "left": (ox0, y0, x0, y1), "right": (x1, y0, ox1, y1)}
    low, high = ox0 + 120, x1 + 120
    cuts = []
    for side in sides:
        bx0, by0, bx1, by1 = bands[side]
        for layer in ("tap", "li1", "met1"):
            rect(cell, layer, *bands[side])
        rect(cell, "psdm" if kind == "ptap" else "nsdm", bx0 - 125, by0 - 125, bx1 + 125, by1 + 125)
        if side in ("bottom", "top"):
            lane = by0 + 120
            xs = [low] + [x0 + x for x in (bottom if side == "bottom" and bottom is not None
                                           else row(stop=x1 - x0 - 170))] + [high]
            cuts += [(x, lane) for x in xs]
        else:
            lane = bx0 + 120
            cuts += [(lane, y0 + y) for y in row(stop=y1 - y0 - 170)]
    for x, y in cuts:
        rect(cell, "licon", x, y, x + CUT, y + CUT)
        if mcons:
            rect(cell, "mcon", x, y, x + CUT, y + CUT)
    bx0, by0, bx1, by1 = bands[sides[0]]
    cell.add(gdstk.Label(net, ((bx0 + bx1) / 2, (by0 + by1) / 2), layer=68, texttype=5))


def nfet(cell, x, y):
    """One gate (x + 450, y) to (x + 600, y + 1000)."""
    rect(cell, "diff", x, y, x + 1000, y + 1000)
    rect(cell, "nsdm", x - 125, y - 125, x + 1125, y + 1125)
    rect(cell, "poly", x + 450, y - 200, x + 600, y + 1200)


def declared(*rings):
    return Declared("a", (), rings or (Ring("ptap", "B"),))


def check(tmp_path, draw, *rings):
    return guard_ring.inspect(write(tmp_path, draw), declared(*rings))


def test_clean_ring_passes(tmp_path):
    report = check(tmp_path, lambda c: (ring(c), nfet(c, 3000, 2000)))
    assert report.faults == []
    # last left-side cut ends at 5.440 um, the top-left corner cut starts at 6.120 um
    assert report.worst_gap_nm == 680


@pytest.mark.parametrize("gap, passes", [(2000, True), (2005, False)])
def test_gap_bound(tmp_path, gap, passes):
    report = check(tmp_path, lambda c: (ring(c, bottom=row(340, gap)), nfet(c, 3000, 2000)))
    assert report.worst_gap_nm == gap
    if passes:
        assert report.faults == []
    else:
        assert report.faults == ["ptap ring B: contact gap 2.005 um over 2.000 um, "
                                 "from (0.850, -0.205) um to (2.855, -0.205) um along the ring"]


@pytest.mark.parametrize("gaps, place", [((2100, 2400), "from (2.610, -0.205) um to (5.010, -0.205) um"),
                                         ((2400, 2100), "from (0.340, -0.205) um to (2.740, -0.205) um")])
def test_worst_of_two_gaps_in_either_order(tmp_path, gaps, place):
    report = check(tmp_path, lambda c: (ring(c, bottom=row(*gaps)), nfet(c, 3000, 2000)))
    assert report.faults == [f"ptap ring B: contact gap 2.400 um over 2.000 um, {place} along the ring"]


@pytest.mark.parametrize("inner_first", [True, False])
def test_smaller_of_two_rings_is_taken(tmp_path, inner_first):
    def draw(cell):
        inner = lambda: ring(cell)
        outer = lambda: ring(cell, hole=(-2000, -2000, 10000, 8000), net="GR")
        for step in (inner, outer) if inner_first else (outer, inner):
            step()
        nfet(cell, 3000, 2000)
    assert check(tmp_path, draw).faults == []


def test_deleted_side_is_an_open_loop(tmp_path):
    faults = check(tmp_path, lambda c: (ring(c, sides=("bottom", "top", "left")), nfet(c, 3000, 2000))).faults
    assert len(faults) == 1 and "open loop" in faults[0]


def test_gate_outside_the_loop(tmp_path):
    faults = check(tmp_path, lambda c: (ring(c), nfet(c, 3000, 2000), nfet(c, 7650, 2000))).faults
    assert faults == ["ptap ring B: device outside the loop: nfet_01v8 gate at (8.175, 2.500) um"]


def resistor(cell, x, y):
    """One res_xhigh_po body (x, y) to (x + 350, y + 2000), heads beyond."""
    rect(cell, "poly", x, y - 500, x + 350, y + 2500)
    rect(cell, "poly_res", x, y, x + 350, y + 2000)


@pytest.mark.parametrize("x, fault", [
    (3000, None),
    (7800, "ptap ring B: device outside the loop: resistor body at (7.975, 3.000) um")])
def test_ring_round_resistor_bodies(tmp_path, x, fault):
    faults = check(tmp_path, lambda c: (ring(c), resistor(c, 1000, 2000), resistor(c, x, 2000)),
                   Ring("ptap", "B", "resistors")).faults
    assert faults == ([fault] if fault else [])


@pytest.mark.parametrize("x, fault", [
    (3000, None),
    (-300, "ptap ring B: device outside the loop: MiM unit at (0.700, 3.000) um")])
def test_ring_round_mim_units(tmp_path, x, fault):
    def draw(cell):
        ring(cell)
        rect(cell, "capm", x, 2000, x + 2000, 4000)
    faults = check(tmp_path, draw, Ring("ptap", "B", "capacitors")).faults
    assert faults == ([fault] if fault else [])


@pytest.mark.parametrize("guards, what", [("resistors", "resistor body"), ("capacitors", "MiM unit"),
                                          ("gates", "MOS gate")])
def test_nothing_to_guard(tmp_path, guards, what):
    faults = check(tmp_path, lambda c: ring(c), Ring("ptap", "B", guards)).faults
    assert faults == [f"ptap ring B: no {what} in the cell to guard"]


def test_passive_arrays_declare_their_rings():
    from cuplay.checks.declared import declarations

    rings = {d.name: d.rings for d in declarations("tests/cases/primitives_sweep.yaml")}
    assert rings["res_chain_w5p73"] == (Ring("ptap", "B", "resistors"),)
    assert rings["mim_bypass_100f"] == (Ring("ptap", "B", "capacitors"),)
    assert rings["pnp_1to8_w0p68"] == ()


def test_ring_with_a_stub_is_not_measured(tmp_path):
    def draw(cell):
        ring(cell)
        rect(cell, "tap", 8410, 2000, 9000, 2500)
        rect(cell, "psdm", 8410, 1875, 9125, 2625)
        nfet(cell, 3000, 2000)
    faults = check(tmp_path, draw).faults
    assert len(faults) == 1 and "ring shape not handled" in faults[0]


def test_ring_with_a_crossbar_has_two_holes(tmp_path):
    def draw(cell):
        ring(cell)
        rect(cell, "tap", 5000, 0, 5410, 6000)
        rect(cell, "psdm", 4875, 0, 5535, 6000)
        nfet(cell, 3000, 2000)
    faults = check(tmp_path, draw).faults
    assert len(faults) == 1 and "has 2 holes, expected one" in faults[0]


def test_unconnected_tap_is_floating(tmp_path):
    faults = check(tmp_path, lambda c: (ring(c, mcons=False), nfet(c, 3000, 2000))).faults
    assert len(faults) == 1 and "floating ring" in faults[0] and "not B" in faults[0]


def test_missing_ring_is_not_found(tmp_path):
    faults = check(tmp_path, lambda c: nfet(c, 3000, 2000)).faults
    assert len(faults) == 1 and "ring not found" in faults[0]


def test_ntap_declared_on_a_ptap_ring(tmp_path):
    faults = check(tmp_path, lambda c: (ring(c), nfet(c, 3000, 2000)), Ring("ntap", "B")).faults
    assert len(faults) == 1 and faults[0].startswith("ntap ring B: ring not found")


def test_missing_gds_fails(tmp_path):
    faults = guard_ring.faults(tmp_path / "none.gds", declared())
    assert len(faults) == 1 and "cannot check" in faults[0] and "no such GDS" in faults[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(random.Random(0).randbytes(4096))
    faults = guard_ring.faults(path, declared())
    assert len(faults) == 1 and "cannot check" in faults[0]


SWEEP = """\
cells:
  - generator: transistor
    name: a
    device: nfet_01v8
    w: 1
    l: 0.5
    fingers: 1
    ring: ptap
"""


@pytest.mark.parametrize("sides, code", [(SIDES, 0), (SIDES[:3], 1)])
def test_cli_exit_codes(tmp_path, capsys, sides, code):
    (tmp_path / "b/gds").mkdir(parents=True)
    write(tmp_path / "b/gds", lambda c: (ring(c, sides=sides), nfet(c, 3000, 2000)))
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text(SWEEP)
    assert guard_ring.main([str(sweep), "--built", str(tmp_path / "b")]) == code
    out = capsys.readouterr().out
    if code:
        assert out.startswith("guard ring: FAIL a: ptap ring B: open loop")
    else:
        assert out == "guard ring: pass, 1 rings of 1 cells, worst contact gap 0.680 um in a (bound 2.000 um)\n"


def test_cli_fails_on_a_cell_never_built(tmp_path, capsys):
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text(SWEEP)
    assert guard_ring.main([str(sweep), "--built", str(tmp_path)]) == 1
    assert "no such GDS" in capsys.readouterr().out


def test_cli_garbled_sweep_is_an_error(tmp_path, capsys):
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text("cells: [\n")
    assert guard_ring.main([str(sweep), "--built", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("guard ring: error:")


def sweep_cell(name):
    """Generator output for one cell of the primitives sweep, with its declaration."""
    from pathlib import Path

    from cuplay.build import draw
    from cuplay.checks.declared import declare

    found = {}
    for generator, point, cell in draw(Path(__file__).resolve().parents[1] / "tests/cases/primitives_sweep.yaml"):
        found[point.name] = declare(generator, point, found)
        if point.name == name:
            return cell, found[name]
    raise KeyError(name)


def delete_right_side(path, layer, rank):
    """Flatten, then delete the `layer` shapes over the right side of the rank-th ring from
    outside (0 the outermost), found as the tall tap rectangles."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    tall = [s.bbox() for s in top.shapes(layout.layer(*tech.LAYERS["tap"])).each()
            if s.bbox().height() > s.bbox().width()]
    band = sorted(tall, key=lambda box: -box.right)[rank].enlarged(200, 200)
    shapes = top.shapes(layout.layer(*tech.LAYERS[layer]))
    doomed = [s for s in shapes.each() if s.bbox().inside(band)]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)
    layout.write(str(path))


@pytest.mark.parametrize("name, layer, rank, ring", [
    ("dp_nfet_cc_f2", "psdm", 0, "ptap ring B"),
    ("gr_ptap_dp_lvt_id", "tap", 1, "ntap ring B"),
    ("gr_ptap_dp_lvt_id", "tap", 0, "ptap ring GR"),
    ("res_pair_w0p35_id", "tap", 0, "ptap ring B"),
    ("mim_pair_cc", "tap", 0, "ptap ring B")])
def test_sweep_cell_with_a_side_deleted(tmp_path, name, layer, rank, ring):
    cell, declared = sweep_cell(name)
    path = tmp_path / f"{name}.gds"
    cell.to_gds(path)
    assert guard_ring.faults(path, declared) == []
    delete_right_side(path, layer, rank)
    found = guard_ring.faults(path, declared)
    assert len(found) == 1 and found[0].startswith(f"{ring}: open loop")

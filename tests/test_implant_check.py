import gdstk
import klayout.db as kdb
import pytest
import yaml

from cuplay import build, tech
from cuplay.checks import implant
from cuplay.checks.implant import Report
from drawing import rect, write

SWEEP = "tests/cases/primitives_sweep.yaml"


def check(tmp_path, draw):
    return implant.inspect(write(tmp_path, draw))


def ptap(cell, x, y, w=1000, h=1000, enclosure=125, left_cut=0):
    """A p-tap w by h at (x, y), psdm round it; left_cut uncovers that many nm of its left side."""
    rect(cell, "tap", x, y, x + w, y + h)
    rect(cell, "psdm", x + left_cut if left_cut else x - enclosure, y - enclosure, x + w + enclosure, y + h + enclosure)


def pdiff(cell, x, y, enclosure=125):
    """A p-diff 1 um square in an n-well, psdm round it."""
    rect(cell, "nwell", x - 1000, y - 1000, x + 2000, y + 2000)
    rect(cell, "diff", x, y, x + 1000, y + 1000)
    rect(cell, "psdm", x - enclosure, y - enclosure, x + 1000 + enclosure, y + 1000 + enclosure)


def ndiff(cell, x, y, enclosure=125):
    rect(cell, "diff", x, y, x + 1000, y + 1000)
    rect(cell, "nsdm", x - enclosure, y - enclosure, x + 1000 + enclosure, y + 1000 + enclosure)


# cover (n/psd.9)

def test_tap_enclosed_at_the_rule_passes(tmp_path):
    report = check(tmp_path, lambda c: ptap(c, 0, 0))
    assert report.faults == [] and report.least_enclosure_nm == 125


def test_tap_with_a_5nm_strip_uncovered_fails(tmp_path):
    report = check(tmp_path, lambda c: ptap(c, 0, 0, left_cut=5))
    assert report.faults == ["p-tap not covered by psdm (n/psd.9): 0.0050 um^2 at (0.000, 0.000) to (0.005, 1.000) um"]
    assert report.worst_uncovered_um2 == pytest.approx(0.005)


def test_tap_exactly_covered_is_covered_but_not_enclosed(tmp_path):
    faults = check(tmp_path, lambda c: ptap(c, 0, 0, enclosure=0)).faults
    assert len(faults) == 1 and faults[0].startswith("psdm enclosure of p-tap 0.000 um, under 0.125 um (n/psd.5)")


@pytest.mark.parametrize("order", [(20, 60), (60, 20)])
def test_worst_of_two_uncovered_areas_in_both_orders(tmp_path, order):
    report = check(tmp_path, lambda c: [ptap(c, 3000 * i, 0, left_cut=cut) for i, cut in enumerate(order)])
    assert report.worst_uncovered_um2 == pytest.approx(0.060)
    assert "0.0600 um^2" in report.faults[0] and "0.0200 um^2" in report.faults[1]


def test_ntap_and_pdiff_uncovered_fail(tmp_path):
    def draw(cell):
        rect(cell, "nwell", -1000, -1000, 6000, 3000)
        rect(cell, "tap", 0, 0, 1000, 1000)          # n-tap, no nsdm
        rect(cell, "diff", 3000, 0, 4000, 1000)      # p-diff, no psdm
    faults = check(tmp_path, draw).faults
    assert [f.split(":")[0] for f in faults] == ["p-diff not covered by psdm (n/psd.9)",
                                                 "n-tap not covered by nsdm (n/psd.9)"]


def test_ndiff_without_nsdm_is_left_to_magic(tmp_path):
    # Magic reads unimplanted diffusion as p-diffusion, which outside the n-well fails diff/tap.8
    faults = check(tmp_path, lambda c: rect(c, "diff", 0, 0, 1000, 1000)).faults
    assert not any("n/psd.9" in f for f in faults)


# opposite implant over a tap (n/psd.8)

def test_tap_under_both_implants_fails(tmp_path):
    def draw(cell):
        ptap(cell, 0, 0)
        rect(cell, "nsdm", 500, -125, 1125, 1125)
    faults = check(tmp_path, draw).faults
    assert faults[0] == "p-tap under nsdm (n/psd.8): 0.5000 um^2 at (0.500, 0.000) to (1.000, 1.000) um"


# enclosure (n/psd.5a, 5b)

@pytest.mark.parametrize("draw", [pdiff, ndiff])
def test_enclosure_just_under_the_rule_fails(tmp_path, draw):
    faults = check(tmp_path, lambda c: draw(c, 0, 0, enclosure=120)).faults
    assert len(faults) == 1 and "enclosure" in faults[0] and "0.120 um, under 0.125 um (n/psd.5), 4 edges" in faults[0]


@pytest.mark.parametrize("order", [(200, 150), (150, 200)])
def test_least_enclosure_in_both_orders(tmp_path, order):
    report = check(tmp_path, lambda c: [ndiff(c, 3000 * i, 0, enclosure=e) for i, e in enumerate(order)])
    assert report.faults == [] and report.least_enclosure_nm == 150


# spacing to the opposite implant (n/psd.7)

@pytest.mark.parametrize("gap, failed", [(125, True), (130, False)])
def test_spacing_to_the_opposite_implant(tmp_path, gap, failed):
    def draw(cell):
        ndiff(cell, 0, 0)
        rect(cell, "psdm", 1000 + gap, -500, 2000 + gap, 1500)
    report = check(tmp_path, draw)
    assert report.least_spacing_nm == gap
    assert bool(report.faults) == failed
    if failed:
        assert report.faults == ["psdm to n-diff 0.125 um, under 0.130 um (n/psd.7), 1 edges, least at (1.000, 0.500) um on the n-diff's edge"]


# implant area and holes (n/psd.10a, 10b, 11)

@pytest.mark.parametrize("layer, height, failed", [
    ("nsdm", 695, True), ("nsdm", 700, False),      # 0.2641 and 0.266 um^2 against 0.265
    ("psdm", 670, True), ("psdm", 675, False),      # 0.2546 and 0.2565 um^2 against 0.255
])
def test_implant_area(tmp_path, layer, height, failed):
    def draw(cell):
        ndiff(cell, 0, 0)
        rect(cell, layer, 5000, 0, 5380, height)
    faults = check(tmp_path, draw).faults
    assert bool(faults) == failed
    if failed:
        assert faults[0].startswith(f"{layer} area") and "(n/psd.10)" in faults[0]


@pytest.mark.parametrize("height, failed", [(660, True), (665, False)])   # 0.264 and 0.266 um^2
def test_implant_hole_area(tmp_path, height, failed):
    def holed(cell):
        rect(cell, "tap", 0, 0, 1000, 1000)
        outer = gdstk.rectangle((-125, -125), (4000, 3000))
        hole = gdstk.rectangle((2000, 1500), (2400, 1500 + height))
        number, datatype = tech.LAYERS["psdm"]
        for polygon in gdstk.boolean(outer, hole, "not", layer=number, datatype=datatype):
            cell.add(polygon)
    faults = check(tmp_path, holed).faults
    assert bool(faults) == failed
    if failed:
        assert faults == ["psdm hole 0.2640 um^2, under 0.265 um^2 (n/psd.11) at (2.000, 1.500) to (2.400, 2.160) um"]


# what the check refuses

def test_butting_diff_and_tap_is_refused(tmp_path):
    def draw(cell):
        ndiff(cell, 0, 0)
        rect(cell, "tap", 1000, 0, 1500, 1000)
    faults = check(tmp_path, draw).faults
    assert len(faults) == 1 and "butting edges are not handled" in faults[0]


def test_missing_gds_fails(tmp_path):
    faults = implant.inspect(tmp_path / "none.gds").faults
    assert len(faults) == 1 and "cannot check" in faults[0] and "no such GDS" in faults[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    faults = implant.inspect(path).faults
    assert len(faults) == 1 and "cannot check" in faults[0]


def test_cell_without_diffusion_fails(tmp_path):
    faults = check(tmp_path, lambda c: rect(c, "met1", 0, 0, 1000, 1000)).faults
    assert faults == ["cannot check: no diffusion or tap in the cell"]


def test_bad_sweep_is_an_error(tmp_path, capsys):
    assert implant.main([str(tmp_path / "none.yaml"), "--built", str(tmp_path)]) == 2


@pytest.mark.parametrize("order", [(("a", 150.0), ("b", 140.0)), (("b", 140.0), ("a", 150.0))])
def test_least_figures_over_cells_in_both_orders(order):
    reports = {name: Report(least_enclosure_nm=value, least_spacing_nm=400 - value) for name, value in order}
    reports["c"] = Report()
    assert implant.least_figures(reports) == ((140.0, "b"), (250.0, "a"))


def test_least_figures_with_none_measured():
    assert implant.least_figures({"a": Report()}) == (None, None)


# the survivor of the third mutation draw

def test_pnp_collector_post_without_psdm_fails(tmp_path):
    points = [p for p in yaml.safe_load(open(SWEEP))["cells"] if p["name"] == "pnp_1to8_w0p68"]
    sweep = tmp_path / "sweep.yaml"
    sweep.write_text(yaml.safe_dump({"cells": points}))
    build.build(sweep, tmp_path / "built")
    built = tmp_path / "built/gds/pnp_1to8_w0p68.gds"
    assert implant.inspect(built).faults == []

    layout = kdb.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    top.flatten(-1, True)
    shapes = top.shapes(layout.layer(*tech.LAYERS["psdm"]))
    post = kdb.Box(7940, 8350, 8600, 12160)
    gone = [s for s in shapes.each() if s.bbox() == post]
    assert len(gone) == 1
    shapes.erase(gone[0])
    planted = tmp_path / "planted.gds"
    layout.write(str(planted))
    assert implant.inspect(planted).faults == [
        "p-tap not covered by psdm (n/psd.9): 1.3571 um^2 at (8.065, 8.600) to (8.475, 11.910) um"]

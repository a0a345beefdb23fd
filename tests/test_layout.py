import klayout.db as db
import pytest

from cuplay import tech
from cuplay.layout import Cell, contact, runs


def flat_boxes(path, top, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    cell.flatten(True)
    index = layout.find_layer(*tech.LAYERS[layer])
    return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(index).each())


def test_runs_split_at_every_change_of_step():
    assert runs([]) == []
    assert runs([5]) == [(5, 1, 0)]
    assert runs([0, 10, 20, 35]) == [(0, 3, 10), (35, 1, 0)]
    assert runs([0, 10, 25, 40, 55]) == [(0, 2, 10), (25, 3, 15)]


def test_cut_array_flattens_to_every_cut(tmp_path):
    cell = Cell("c")
    cell.cuts("licon", [0, 340, 680], [1000, 1340])
    cell.to_gds(tmp_path / "c.gds")
    assert flat_boxes(tmp_path / "c.gds", "c", "licon") == sorted(
        (x, y, x + 170, y + 170) for x in (0, 340, 680) for y in (1000, 1340))


def test_cuts_refuse_uneven_positions():
    with pytest.raises(ValueError, match="evenly spaced"):
        Cell("c").cuts("mcon", [0, 340, 690], [0])
    cell = Cell("c")
    cell.cuts("mcon", [], [0])
    assert not cell.refs


@pytest.mark.parametrize("columns, dx", [(2, 0), (2, -340)])
def test_place_refuses_arrays_without_a_step(columns, dx):
    with pytest.raises(ValueError, match="positive steps"):
        Cell("c").place(contact("licon"), 0, 0, columns=columns, dx=dx)


def test_place_refuses_off_grid():
    with pytest.raises(ValueError, match="grid"):
        Cell("c").place(contact("licon"), 3, 0)


def test_bbox_and_origin_follow_the_children():
    child = Cell("child")
    child.rect("met1", 0, 0, 200, 100)
    cell = Cell("top")
    cell.rect("met2", -500, -500, -300, -300)
    cell.place(child, 1000, 0, columns=3, dx=400)
    assert cell.bbox() == (-500, -500, 2000, 100)
    assert cell.bbox(["met1"]) == (1000, 0, 2000, 100)
    assert cell.layers() == {"met1", "met2"}
    cell.move_to_origin()
    assert cell.refs[0].x == 1500 and cell.bbox() == (0, 0, 2500, 600)


def test_labels_go_in_the_top_cell_only(tmp_path):
    child = Cell("child")
    child.rect("met1", 0, 0, 200, 200)
    child.pin("A", "met1", (0, 0, 200, 200))
    cell = Cell("top")
    cell.place(child, 0, 0)
    cell.pin("B", "met1", (0, 0, 200, 200))
    cell.to_gds(tmp_path / "t.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "t.gds"))
    texts = {layout.cell(i).name: [s.text.string for li in layout.layer_indexes()
                                    for s in layout.cell(i).shapes(li).each(db.Shapes.STexts)]
             for i in range(layout.cells())}
    assert texts == {"top": ["B"], "child": []}


def test_refuses_two_cells_of_one_name(tmp_path):
    first, second = Cell("part"), Cell("part")
    first.rect("met1", 0, 0, 200, 200)
    second.rect("met2", 0, 0, 200, 200)
    cell = Cell("top")
    cell.place(first, 0, 0)
    cell.place(second, 1000, 0)
    with pytest.raises(ValueError, match="two different cells are named part"):
        cell.to_gds(tmp_path / "t.gds")

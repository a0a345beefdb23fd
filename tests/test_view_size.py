import pytest

from cuplay.checks import view_size

ENTRY = """\
  - generator: transistor
    name: {name}
    device: nfet_01v8
    w: 1
    l: 0.5
    fingers: 1
"""


def sweep(tmp_path, *names):
    path = tmp_path / "sweep.yaml"
    path.write_text("cells:\n" + "".join(ENTRY.format(name=name) for name in names))
    return path


def views(built, name, sizes):
    for view, size in zip(view_size.VIEWS, sizes):
        (built / view).mkdir(parents=True, exist_ok=True)
        (built / view / f"{name}.{view}").write_bytes(b"x" * size)


def run(tmp_path, built, *names):
    return view_size.main([str(sweep(tmp_path, *names)), "--built", str(built)])


def test_passes_at_the_bound(tmp_path, capsys):
    views(tmp_path / "b", "a", (51200, 100, 100))
    assert run(tmp_path, tmp_path / "b", "a") == 0
    assert "a.gds 51200 bytes" in capsys.readouterr().out


@pytest.mark.parametrize("index, folder", [(0, "gds"), (1, "spice"), (2, "lef")])
def test_fails_one_byte_over(tmp_path, capsys, index, folder):
    sizes = [100, 100, 100]
    sizes[index] = 51201
    views(tmp_path / "b", "a", sizes)
    assert run(tmp_path, tmp_path / "b", "a") == 1
    out = capsys.readouterr().out
    assert f"FAIL {tmp_path / 'b' / folder}/a." in out and "51201 bytes" in out


def test_fails_on_a_missing_view(tmp_path, capsys):
    views(tmp_path / "b", "a", (100, 100, 100))
    (tmp_path / "b/lef/a.lef").unlink()
    assert run(tmp_path, tmp_path / "b", "a") == 1
    assert "lef/a.lef: missing" in capsys.readouterr().out


def test_fails_on_a_cell_never_built(tmp_path, capsys):
    views(tmp_path / "b", "a", (100, 100, 100))
    assert run(tmp_path, tmp_path / "b", "a", "c") == 1
    assert capsys.readouterr().out.count("missing") == 3


@pytest.mark.parametrize("first, second", [(300, 200), (200, 300)])
def test_names_the_largest_in_either_order(tmp_path, capsys, first, second):
    views(tmp_path / "b", "a", (first, 10, 10))
    views(tmp_path / "b", "c", (second, 10, 10))
    assert run(tmp_path, tmp_path / "b", "a", "c") == 0
    name = "a" if first > second else "c"
    assert f"{name}.gds 300 bytes" in capsys.readouterr().out


def test_fails_on_a_garbled_sweep(tmp_path):
    path = tmp_path / "sweep.yaml"
    path.write_text("cells: [\n")
    assert view_size.main([str(path), "--built", str(tmp_path)]) == 2

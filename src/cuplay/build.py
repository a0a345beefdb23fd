"""Build GDS, SPICE and LEF views of every cell in a sweep file.

    python -m cuplay.build tests/cases/primitives_sweep.yaml --out build
"""

import argparse
import sys
from pathlib import Path

import yaml
from pydantic import ValidationError

from . import params, primitives, views


class SweepError(ValueError):
    pass


def load_sweep(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SweepError(f"{path}: cannot read: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("cells"), list) or not data["cells"]:
        raise SweepError(f"{path}: expected a mapping with a non-empty list 'cells'")
    unknown = set(data) - {"cells"}
    if unknown:
        raise SweepError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    points = []
    names = set()
    for index, entry in enumerate(data["cells"]):
        where = f"{path}: cells[{index}]"
        if not isinstance(entry, dict):
            raise SweepError(f"{where}: expected a mapping")
        entry = dict(entry)
        generator = entry.pop("generator", None)
        if generator not in params.GENERATORS:
            raise SweepError(f"{where}: generator {generator!r} is not one of {sorted(params.GENERATORS)}")
        try:
            point = params.GENERATORS[generator](**entry)
        except ValidationError as error:
            first = error.errors()[0]
            field = ".".join(str(part) for part in first["loc"]) or "parameters"
            raise SweepError(f"{where} ({entry.get('name', '?')}): field {field}: {first['msg']}") from error
        if point.name in names:
            raise SweepError(f"{where}: name {point.name} is used twice")
        names.add(point.name)
        points.append((generator, point))
    return points


def draw(sweep):
    """Every cell of a sweep file, drawn in its order, as (generator, point, cell)."""
    cells = {}
    for generator, point in load_sweep(sweep):
        if generator == "guard_ring":
            if point.around not in cells:
                raise SweepError(f"{sweep}: {point.name}: around = {point.around!r} is not an earlier cell")
            try:
                cell = primitives.guard_ring(point, cells[point.around])
            except ValueError as error:
                raise SweepError(f"{sweep}: {point.name}: {error}") from error
        else:
            cell = primitives.GENERATORS[generator](point)
        cells[cell.name] = cell
        yield generator, point, cell


def build(sweep, out):
    out = Path(out)
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    areas = {}
    for _, _, cell in draw(sweep):
        cell.to_gds(out / "gds" / f"{cell.name}.gds")
        (out / "spice" / f"{cell.name}.spice").write_text(views.spice(cell, Path(sweep).as_posix()))
        (out / "lef" / f"{cell.name}.lef").write_text(views.lef(cell, Path(sweep).as_posix()))
        areas[cell.name] = views.area_um2(cell)
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.build")
    parser.add_argument("sweep")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        areas = build(args.sweep, args.out)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, area in areas.items():
        print(f"{name:32s} {area:10.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

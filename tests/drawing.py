"""Small layouts drawn for the own checks' tests, in nm."""

import gdstk

from cuplay import tech


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = tech.LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def write(tmp_path, draw, name="a"):
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    cell = library.new_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path

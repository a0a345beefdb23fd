"""Pins agree across views: every LEF pin is a netlist port, and each of its rectangles is
a pin shape in the GDS top cell on the same layer, with a label of the pin's name inside.

    python -m cuplay.checks.pins tests/cases/primitives_sweep.yaml --built build
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import tech
from . import arguments, cell_names


class ViewError(ValueError):
    pass


@dataclass
class LefMacro:
    name: str
    pins: dict = field(default_factory=dict)   # name: [(layer, rect in nm)]


def _nm(text, where):
    try:
        return int(round(float(text) * 1000))
    except ValueError as error:
        raise ViewError(f"{where}: {text!r} is not a number") from error


def read_lef(path):
    """The one macro of a LEF file written by cuplay.views; any other statement is refused."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: cannot read: {error}") from error
    macro = None
    pin = layer = None
    state = "top"
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        where = f"{path}:{number}"
        if not line:
            continue
        words = line.rstrip(";").split()
        keyword = words[0]
        if state == "top":
            if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") or line == "END LIBRARY":
                continue
            if keyword == "MACRO" and len(words) == 2 and macro is None:
                macro = LefMacro(words[1])
                state = "macro"
                continue
        elif state == "macro":
            if keyword in ("CLASS", "ORIGIN", "FOREIGN", "SIZE"):
                continue
            if keyword == "PIN" and len(words) == 2:
                pin = words[1]
                if pin in macro.pins:
                    raise ViewError(f"{where}: pin {pin} is given twice")
                macro.pins[pin] = []
                state = "pin"
                continue
            if keyword == "OBS" and len(words) == 1:
                state = "obs"
                continue
            if words == ["END", macro.name]:
                state = "top"
                continue
        elif state == "pin":
            if keyword in ("DIRECTION", "USE"):
                continue
            if words == ["PORT"]:
                state = "port"
                continue
            if words == ["END", pin]:
                state = "macro"
                continue
        elif state == "port":
            if keyword == "LAYER" and len(words) == 2:
                layer = words[1]
                if layer not in tech.PINS:
                    raise ViewError(f"{where}: pin {pin} on layer {layer}, which has no pin purpose")
                continue
            if keyword == "RECT" and len(words) == 5 and layer is not None:
                macro.pins[pin].append((layer, tuple(_nm(w, where) for w in words[1:])))
                continue
            if words == ["END"]:
                state = "pin"
                layer = None
                continue
        elif state == "obs":
            if keyword in ("LAYER", "RECT"):
                continue
            if words == ["END"]:
                state = "macro"
                continue
        raise ViewError(f"{where}: unparsed line {raw.strip()!r}")
    if macro is None:
        raise ViewError(f"{path}: no MACRO")
    if state != "top":
        raise ViewError(f"{path}: ends inside {state} {pin or macro.name}")
    return macro


def read_ports(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: cannot read: {error}") from error
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ViewError(f"{path}: {len(found)} .subckt lines for {name}, expected 1")
    ports = found[0].split()
    if not ports or any("=" in port for port in ports):
        raise ViewError(f"{path}: .subckt {name} has no plain port list")
    return ports


def read_gds_top(path, name):
    """Labels and pin shapes of the top cell `name`: ([(text, layer, (x, y))], [(layer, rect)])."""
    path = Path(path)
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise ViewError(f"{path}: cannot read: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ViewError(f"{path}: no cell {name}")
    top = cells[name]
    by_label = {gds: layer for layer, gds in tech.LABELS.items()}
    by_pin = {gds: layer for layer, gds in tech.PINS.items()}
    labels = []
    for label in top.labels:
        layer = by_label.get((label.layer, label.texttype))
        if layer is not None:
            x, y = label.origin
            labels.append((label.text, layer, (round(x * 1000), round(y * 1000))))
    shapes = []
    for polygon in top.polygons:
        layer = by_pin.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        points = {(round(x * 1000), round(y * 1000)) for x, y in polygon.points}
        xs = sorted({p[0] for p in points})
        ys = sorted({p[1] for p in points})
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise ViewError(f"{path}: a {layer} pin shape of {name} is not a rectangle")
        shapes.append((layer, (xs[0], ys[0], xs[1], ys[1])))
    return labels, shapes


def _inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def _um(rect):
    return "(" + ", ".join(f"{v / 1000:g}" for v in rect) + ")"


def compare(name, lef, ports, labels, shapes):
    """Messages for every disagreement among the three views of one cell."""
    faults = []
    if lef.name != name:
        faults.append(f"LEF macro is {lef.name}, not {name}")
    for port in ports:
        if port not in lef.pins:
            faults.append(f"netlist port {port} has no LEF pin")
    for pin in lef.pins:
        if pin not in ports:
            faults.append(f"LEF pin {pin} is not a netlist port")
    if len(set(ports)) != len(ports):
        faults.append(f"netlist port list repeats a name: {' '.join(ports)}")

    used_shapes = set()
    used_labels = set()
    for pin, rects in lef.pins.items():
        if not rects:
            faults.append(f"LEF pin {pin} has no rectangle")
        for layer, rect in rects:
            if (layer, rect) not in shapes:
                faults.append(f"LEF pin {pin}: no {layer} pin shape at {_um(rect)} um in the GDS")
                continue
            used_shapes.add((layer, rect))
            named = [i for i, (text, where, at) in enumerate(labels)
                     if text == pin and where == layer and _inside(at, rect)]
            if not named:
                faults.append(f"LEF pin {pin}: no {layer} label {pin} on its shape at {_um(rect)} um")
            used_labels.update(named)
    for layer, rect in shapes:
        if (layer, rect) not in used_shapes:
            faults.append(f"GDS {layer} pin shape at {_um(rect)} um is in no LEF pin")
    for index, (text, layer, at) in enumerate(labels):
        if index not in used_labels:
            faults.append(f"GDS {layer} label {text} at ({at[0] / 1000:g}, {at[1] / 1000:g}) um "
                          f"lies on no pin shape of {text}")
    return faults


def inspect(built, name):
    built = Path(built)
    try:
        lef = read_lef(built / "lef" / f"{name}.lef")
        ports = read_ports(built / "spice" / f"{name}.spice", name)
        labels, shapes = read_gds_top(built / "gds" / f"{name}.gds", name)
    except ViewError as error:
        return [str(error)], 0
    return compare(name, lef, ports, labels, shapes), sum(len(r) for r in lef.pins.values())


def main(argv=None):
    args = arguments("pins", argv)
    names = cell_names("pins", args.sweep)
    if names is None:
        return 2

    failed = False
    shapes = 0
    for name in names:
        faults, count = inspect(args.built, name)
        for message in faults:
            print(f"pins: FAIL {name}: {message}")
        failed = failed or bool(faults)
        shapes += count
    if failed:
        return 1
    print(f"pins: pass, {shapes} pin shapes of {len(names)} cells agree in GDS, LEF and netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())

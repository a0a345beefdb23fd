"""Flat cell of rectangles in nm, with labelled pins, written out as GDS."""

from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import tech


@dataclass
class Pin:
    net: str
    layer: str
    rect: tuple


@dataclass
class Device:
    """One netlist device: a gate finger of a MOS row."""
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_nm: int
    l_nm: int
    dummy: bool = False


@dataclass
class Cell:
    name: str
    ports: list = field(default_factory=list)
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise KeyError(f"layer {layer!r} is not in the layer map")
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for value in box:
            if value % tech.GRID_NM:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the {tech.GRID_NM} nm grid")
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        self.shapes[layer].append(box)
        return box

    def pin(self, net, layer, rect):
        self.pins.append(Pin(net, layer, rect))

    def bbox(self, layers=None):
        boxes = [b for name, items in self.shapes.items()
                 if layers is None or name in layers for b in items]
        if not boxes:
            raise ValueError(f"{self.name}: nothing drawn")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def move_to_origin(self):
        x0, y0, _, _ = self.bbox()
        def shift(b):
            return (b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0)
        for layer in self.shapes:
            self.shapes[layer] = [shift(b) for b in self.shapes[layer]]
        for pin in self.pins:
            pin.rect = shift(pin.rect)

    def size_nm(self):
        x0, y0, x1, y1 = self.bbox()
        return x1 - x0, y1 - y0

    def to_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for layer, boxes in sorted(self.shapes.items()):
            number, datatype = tech.LAYERS[layer]
            for b in boxes:
                top.add(gdstk.rectangle((b[0] * tech.DBU_UM, b[1] * tech.DBU_UM),
                                        (b[2] * tech.DBU_UM, b[3] * tech.DBU_UM),
                                        layer=number, datatype=datatype))
        for pin in self.pins:
            number, texttype = tech.LABELS[pin.layer]
            b = pin.rect
            centre = ((b[0] + b[2]) / 2 * tech.DBU_UM, (b[1] + b[3]) / 2 * tech.DBU_UM)
            top.add(gdstk.Label(pin.net, centre, layer=number, texttype=texttype))
            pin_layer, pin_type = tech.PINS[pin.layer]
            top.add(gdstk.rectangle((b[0] * tech.DBU_UM, b[1] * tech.DBU_UM),
                                    (b[2] * tech.DBU_UM, b[3] * tech.DBU_UM),
                                    layer=pin_layer, datatype=pin_type))
        library.write_gds(path)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def floor_grid(value):
    return value - value % tech.GRID_NM


def contact_row(start, stop, size, space):
    """Centred positions of as many cuts of `size` as fit in [start, stop]."""
    length = stop - start
    count = (length + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + floor_grid((length - span) // 2)
    return [first + i * (size + space) for i in range(count)]

"""KLayout extraction shared by the own checks: MOS gates with their nets, and nets by label.

The layout is read and flattened. A gate is poly over diffusion: nfet_01v8 outside the
n-well, pfet_01v8 inside it, pfet_01v8_lvt inside it and under lvtn."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech


class LayoutError(ValueError):
    """A GDS that is missing, unreadable or without one top cell."""


@dataclass(frozen=True)
class Gate:
    """One extracted MOS gate."""
    model: str          # nfet_01v8, pfet_01v8 or pfet_01v8_lvt
    gate: str           # net names; an unlabelled net reads "$N"
    source: str
    drain: str
    area_nm2: int
    cx_nm: float        # gate-area centroid
    cy_nm: float
    box: tuple          # gate bounding box (x0, y0, x1, y1) in nm
    row: int            # index of the diffusion polygon it sits on

    @property
    def channel(self):
        return frozenset((self.source, self.drain))

    @property
    def shorted(self):
        return self.source == self.drain


METALS = ("li1", "met1", "met2", "met3")
VIAS = (("li1", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"))


def read(path):
    """The flattened layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {str(error).splitlines()[0]}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    top.flatten(True)
    return layout, top


class Extraction:
    """Nets, labels and MOS gates of one flattened cell."""

    def __init__(self, path):
        self.layout, self.top = read(path)
        self.dbu_nm = round(self.layout.dbu * 1000, 6)
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        layer = {name: l2n.make_polygon_layer(self._index(*tech.LAYERS[name]), name)
                 for name in ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                              "via1", "met2", "via2", "met3", "nsdm", "psdm", "lvtn")}
        self.regions = {name: kdb.Region(self.top.begin_shapes_rec(self._index(*tech.LAYERS[name])))
                        for name in layer}
        text = {name: l2n.make_text_layer(self._index(*tech.LABELS[name]), f"{name}_label")
                for name in METALS}

        gate = layer["poly"] & layer["diff"]
        nwell = layer["nwell"]
        pgate = gate & nwell
        sd = layer["diff"] - gate
        nsd = sd - nwell
        psd = sd & nwell
        kinds = (("nfet_01v8", gate - nwell, nsd),
                 ("pfet_01v8", pgate - layer["lvtn"], psd),
                 ("pfet_01v8_lvt", pgate & layer["lvtn"], psd))
        self._gate_layers = []
        for name, gates, diff in kinds:
            terminal = kdb.Region()
            l2n.register(terminal, f"{name}_gate")
            l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(name),
                                {"SD": diff, "G": gates, "P": layer["poly"], "tG": terminal})
            l2n.connect(terminal, layer["poly"])
            self._gate_layers.append(l2n.layer_index(terminal))
        for diff in (nsd, psd):
            l2n.connect(diff)
            l2n.connect(diff, layer["licon"])
        l2n.connect(layer["poly"])
        l2n.connect(layer["tap"])
        for name in METALS:
            l2n.connect(layer[name])
            l2n.connect(layer[name], text[name])
        l2n.connect(layer["tap"], layer["licon"])
        l2n.connect(layer["poly"], layer["licon"])
        l2n.connect(layer["licon"], layer["li1"])
        for lower, via, upper in VIAS:
            l2n.connect(layer[via])
            l2n.connect(layer[lower], layer[via])
            l2n.connect(layer[via], layer[upper])
        l2n.extract_netlist()
        # marker layers, read for the ring check only
        for name in ("poly_res", "capm"):
            self.regions[name] = kdb.Region(self.top.begin_shapes_rec(self._index(*tech.LAYERS[name])))
        self.layer = layer
        self.circuit = l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise LayoutError(f"{path}: no circuit extracted for {self.top.name}")

    def _index(self, number, datatype):
        return self.layout.layer(number, datatype)

    def gates(self):
        """Every MOS gate, one per finger, ordered by row and then left to right."""
        found = []
        rows = list(self.regions["diff"].merged().each())
        k = self.dbu_nm
        for device in self.circuit.each_device():
            nets = {t: _net_name(device.net_for_terminal(t)) for t in ("S", "G", "D")}
            shapes = self._gate_polygons(device).merged()
            if shapes.is_empty():
                raise LayoutError(f"device {device.expanded_name()} has no gate shape")
            area = 0.0
            mx = my = 0.0
            for polygon in shapes.each():
                a, cx, cy = _moments(polygon)
                area += a
                mx += a * cx
                my += a * cy
            box = shapes.bbox()
            inside = kdb.Region(kdb.Box(box.center(), box.center()).enlarged(1, 1))
            row = next((i for i, d in enumerate(rows) if kdb.Region(d).interacting(inside).count()), -1)
            found.append(Gate(device.device_class().name, nets["G"], nets["S"], nets["D"],
                              round(area * k * k), mx / area * k, my / area * k,
                              tuple(v * k for v in (box.left, box.bottom, box.right, box.top)), row))
        return sorted(found, key=lambda g: (g.row, g.box[0], g.box[1]))

    def _gate_polygons(self, device):
        """The device's gate shapes in top-cell coordinates (database units)."""
        internal = self.l2n.internal_layout()
        abstract = internal.cell(device.device_abstract.cell_index())
        dbu = internal.dbu
        region = kdb.Region()
        for index in self._gate_layers:
            for shape in abstract.shapes(index).each():
                region.insert((device.trans * shape.polygon.to_dtype(dbu)).to_itype(dbu))
        return region

    def net_at(self, layer, x, y):
        """Name of the net of `layer` at point (x, y) nm, or None where nothing is drawn."""
        net = self.l2n.probe_net(self.layer[layer], kdb.DPoint(x / 1000, y / 1000))
        return None if net is None else _net_name(net)


def _net_name(net):
    if net is None:
        return "$none"
    return net.name or net.expanded_name()


def _moments(polygon):
    """Area and centroid of a polygon without holes, by the shoelace formula."""
    if polygon.holes():
        raise LayoutError(f"gate shape {polygon} has a hole")
    points = list(polygon.each_point_hull())
    a = cx = cy = 0.0
    for (p, q) in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a += cross
        cx += (p.x + q.x) * cross
        cy += (p.y + q.y) * cross
    if a == 0:
        raise LayoutError(f"gate shape {polygon} has no area")
    return abs(a) / 2, cx / (3 * a), cy / (3 * a)

"""MOS rows: fingers sharing one diffusion, with dummies, gate bars and met2 buses."""

from dataclasses import dataclass

from .. import tech
from ..layout import Cell, Device, contact_row, grow
from ..tech import rule

CUT = rule("licon_size")
STRIP = CUT + 2 * (rule("licon_space_gate") + 5)              # source/drain strip between gates
CUT_PITCH_DIFF = CUT + rule("licon_space")
CUT_PITCH_MCON = rule("mcon_size") + rule("mcon_space")
LI_END = rule("li_enclose_licon_one") + 20                     # li past the last licon
MET1_STRIP = rule("via1_size") + 2 * rule("met1_enclose_via1")

# Distances outward from the diffusion edge, as (near, far).
DUMMY_CUT = (rule("poly_contact_space_pdiff"), rule("poly_contact_space_pdiff") + CUT)
DUMMY_BAR = (DUMMY_CUT[0] - rule("licon_poly_enclose_one"), DUMMY_CUT[1] + rule("licon_poly_enclose_one"))
GATE_CUT = (615, 785)     # li bar 210 past the dummy tie, which sits at DUMMY_CUT
GATE_BAR = (GATE_CUT[0] - rule("licon_poly_enclose_one"), GATE_CUT[1] + rule("licon_poly_enclose_one"))
TRACKS = (1250, 1850)     # met2 bus centres
BUS_HALF = 150
ROW_REACH = 2000          # outermost met2 from the diffusion edge
GATE_PAD_GAP = 330        # diffusion edge to the gate pad's mcon
ENDCAP = rule("poly_extend_gate")


@dataclass
class RowSpec:
    """Gate labels in drawing order and the nets each label uses."""
    gates: list           # e.g. ["A", "B", "B", "A"]
    drain: dict           # drain label -> drain net
    gate: dict            # gate label -> gate net
    gate_side: dict       # gate label -> "top" or "bottom"
    drain_track: dict     # drain label -> index into TRACKS (top side)
    source: str = "S"
    body: str = "B"
    dummies: int = 1
    strips: list = None   # "S", a drain label or INNER for every strip; default strip_kinds(gates)
    length: dict = None   # gate label -> L in nm, where it differs from the row's


INNER = "X"               # uncontacted diffusion shared by the two devices of a stack
INNER_STRIP = rule("poly_space")


def strip_kinds(gates):
    """Net label of every strip between and beside the gates: "S" or a drain label.

    Strips alternate source and drain. A drain strip may only sit between fingers of one
    device, so the phase is chosen to put every change of device on a source strip."""
    count = len(gates) + 1
    for phase in (0, 1):
        kinds = []
        for k in range(count):
            if (k + phase) % 2 == 0:
                kinds.append("S")
                continue
            neighbours = {gates[i] for i in (k - 1, k) if 0 <= i < len(gates)}
            if len(neighbours) != 1:
                break
            kinds.append(neighbours.pop())
        else:
            return kinds
    raise ValueError(f"gate order {''.join(gates)} cannot share one diffusion")


def stack_row(units, gate_label, cascode_label):
    """Expand a row of units into stacks: a source finger next to the unit's source strip and
    a cascode finger next to its drain strip, sharing an uncontacted strip between them."""
    kinds = strip_kinds(units)
    gates = []
    strips = [kinds[0]]
    for i, unit in enumerate(units):
        pair = [gate_label[unit], cascode_label[unit]]
        gates += pair if kinds[i] == "S" else pair[::-1]
        strips += [INNER, kinds[i + 1]]
    return gates, strips


def out(side, w, span):
    near, far = span
    if side == "top":
        return w + near, w + far
    return -far, -near


def _rank(kind):
    return {"S": 0, INNER: 1}.get(kind, 2)


def draw_row(cell, device, w, l, spec):
    """Draw one row with its lower diffusion edge at y = 0; return bus and pad rectangles."""
    mos = tech.MOS[device]
    nd = spec.dummies
    main = len(spec.gates)
    labels = ["dummy"] * nd + list(spec.gates) + ["dummy"] * nd
    kinds = spec.strips or strip_kinds(spec.gates)
    if len(kinds) != main + 1 or INNER in (kinds[0], kinds[-1]):
        raise ValueError(f"strips {kinds} do not fit {main} gates")
    length = {label: l for label in spec.gates}
    length.update(spec.length or {})

    # strip nets: dummies take the net of the row end they sit at; inner strips are numbered
    strip_kind = []
    strip_net = []
    inner = 0
    for k in range(len(labels) + 1):
        kind = kinds[min(max(k - nd, 0), main)]
        strip_kind.append(kind)
        if kind == "S":
            strip_net.append(spec.source)
        elif kind == INNER:
            inner += 1
            strip_net.append(f"{INNER}{inner}")
        else:
            strip_net.append(spec.drain[kind])

    # x of every strip and gate, left to right
    gate_l = [length[spec.gates[0]]] * nd + [length[g] for g in spec.gates] + [length[spec.gates[-1]]] * nd
    strip_x = []
    gate_xs = []
    x = 0
    for k in range(len(labels) + 1):
        strip_x.append(x)
        x += INNER_STRIP if strip_kind[k] == INNER else STRIP
        if k < len(labels):
            gate_xs.append(x)
            x += gate_l[k]
    x_end = x

    def gate_x(g):
        return gate_xs[g]

    def strip_centre(k):
        width = INNER_STRIP if strip_kind[k] == INNER else STRIP
        return strip_x[k] + width // 2

    cell.rect("diff", 0, 0, x_end, w)
    cell.rect("nsdm" if mos.polarity == "n" else "psdm", *grow((0, 0, x_end, w), 125))
    if mos.lvt:
        cell.rect("lvtn", *grow((0, 0, x_end, w), 180))

    poly_cuts = {"top": [], "bottom": []}
    buses = {}
    pads = {}

    # gate bars, one per gate net and side
    bars = {}
    for label in sorted(set(spec.gates)):
        bars.setdefault((spec.gate[label], spec.gate_side[label]), []).append(label)
    for (net, side), members in bars.items():
        if net in pads:
            raise ValueError(f"gate net {net} on both sides of the row")
        fingers = [nd + i for i, g in enumerate(spec.gates) if g in members]
        bar_x0 = gate_x(fingers[0]) - 70
        bar_x1 = gate_x(fingers[-1]) + gate_l[fingers[-1]] + 70
        bar_y = out(side, w, GATE_BAR)
        cell.rect("poly", bar_x0, bar_y[0], bar_x1, bar_y[1])
        cut_y = out(side, w, GATE_CUT)
        xs = contact_row(bar_x0 + 50, bar_x1 - 50, CUT, CUT)
        cell.cuts("licon", xs, [cut_y[0]])
        poly_cuts[side].append((xs[0], cut_y[0], xs[-1] + CUT, cut_y[1]))
        for g in fingers:
            if side == "top":
                cell.rect("poly", gate_x(g), -ENDCAP, gate_x(g) + gate_l[g], w + GATE_BAR[0])
            else:
                cell.rect("poly", gate_x(g), -GATE_BAR[0], gate_x(g) + gate_l[g], w + ENDCAP)
        # li bar out to a met1 pad beyond the row end
        if side == "top":
            pad_x = -GATE_PAD_GAP - CUT
            li = (pad_x, cut_y[0], xs[-1] + CUT + 80, cut_y[1])
        else:
            pad_x = x_end + GATE_PAD_GAP
            li = (xs[0] - 80, cut_y[0], pad_x + CUT, cut_y[1])
        cell.rect("li1", *li)
        cell.cuts("mcon", [pad_x], [cut_y[0]])
        pads[net] = cell.rect("met1", pad_x - 75, cut_y[0] - 75, pad_x + CUT + 75, cut_y[1] + 75)
    for side in ("top", "bottom"):
        spans = sorted(c[0:3:2] for c in poly_cuts[side])
        if any(b[0] < a[1] + 500 for a, b in zip(spans, spans[1:])):
            raise ValueError(f"two gate bars overlap on the {side} side")

    # Dummies: gate, source and drain on the strip they sit against, so they carry no
    # current. With gate and outer strip on S instead, an lvt dummy leaks into DA at
    # fs 125 C: pair_offset read 60 mV there in signoff run signoff/primitives.toml.
    # Left ones are tied below the row, right ones above.
    tie_side = {}
    if nd:
        for side, first, last, inner_strip, outer_strip in (
                ("bottom", 0, nd - 1, nd, 0),
                ("top", nd + main, nd + main + nd - 1, nd + main, len(labels))):
            x0 = gate_x(first)
            x1 = gate_x(last) + gate_l[last]
            if x1 - x0 < CUT + 100:
                if side == "bottom":
                    x0 = x1 - (CUT + 100)
                else:
                    x1 = x0 + CUT + 100
            for g in range(first, last + 1):
                if side == "bottom":
                    cell.rect("poly", gate_x(g), -DUMMY_BAR[0], gate_x(g) + gate_l[g], w + ENDCAP)
                else:
                    cell.rect("poly", gate_x(g), -ENDCAP, gate_x(g) + gate_l[g], w + DUMMY_BAR[0])
            bar_y = out(side, w, DUMMY_BAR)
            cell.rect("poly", x0, bar_y[0], x1, bar_y[1])
            cut_y = out(side, w, DUMMY_CUT)
            cx = x0 + 50 if side == "bottom" else x1 - 50 - CUT
            cell.cuts("licon", [cx], [cut_y[0]])
            poly_cuts[side].append((cx, cut_y[0], cx + CUT, cut_y[1]))
            lo, hi = sorted((inner_strip, outer_strip))
            cell.rect("li1", strip_centre(lo) - 85, cut_y[0], strip_centre(hi) + 85, cut_y[1])
            for k in range(lo, hi + 1):
                tie_side[k] = side
            tied = strip_net[inner_strip]
            for g in range(first, last + 1):
                cell.devices.append(Device(mos.model, tied, tied, tied, spec.body, w, gate_l[g], dummy=True))

    for side, cuts in poly_cuts.items():
        if cuts:
            box = (min(c[0] for c in cuts), min(c[1] for c in cuts),
                   max(c[2] for c in cuts), max(c[3] for c in cuts))
            cell.rect("npc", *grow(box, 100))

    # source and drain strips, one cell per kind: "s", "d0" or "d1" by drain track, "x" beyond the dummies
    cut_ys = contact_row(60, w - 60, CUT, CUT_PITCH_DIFF - CUT)
    li_y0 = cut_ys[0] - LI_END
    li_y1 = cut_ys[-1] + CUT + LI_END
    places = {}
    vias = {}
    for k in range(len(labels) + 1):
        c = strip_centre(k)
        if strip_kind[k] == INNER:
            continue
        if k < nd or k > nd + main:
            key = "x"
        elif strip_kind[k] == "S":
            key = "s"
        else:
            key = f"d{spec.drain_track[strip_kind[k]]}"
        places.setdefault(key, []).append(c)
        if key != "x":
            vias.setdefault(strip_net[k], []).append((c, _via_y(key, w)))
        if k in tie_side:
            tie = out(tie_side[k], w, DUMMY_CUT)
            cell.rect("li1", c - 85, min(li_y0, tie[0]), c + 85, max(li_y1, tie[1]))
    for key, xs in places.items():
        cell.place_each(_strip(cell.name, key, w, cut_ys, li_y0, li_y1), xs, 0)

    for net, points in vias.items():
        xs = [p[0] for p in points]
        yc = points[0][1]
        buses[net] = cell.rect("met2", min(xs) - 160, yc - BUS_HALF, max(xs) + 160, yc + BUS_HALF)

    # main devices, one per finger; the source is the side nearer the row's source
    for i, label in enumerate(spec.gates):
        k = nd + i
        source, drain = sorted((k, k + 1), key=lambda j: _rank(strip_kind[j]))
        cell.devices.append(Device(mos.model, strip_net[drain], spec.gate[label], strip_net[source],
                                   spec.body, w, length[label]))

    return {"x_end": x_end, "buses": buses, "pads": pads}


def _via_y(key, w):
    """Centre of a strip's via1 on its met2 bus, from the diffusion's lower edge."""
    if key == "s":
        return -TRACKS[0]
    return w + TRACKS[int(key[1:])]


def _strip(row_name, key, w, cut_ys, li_y0, li_y1):
    """One source or drain strip centred on x = 0, diffusion from y = 0 to w."""
    strip = Cell(f"{row_name}_{key}")
    strip.cuts("licon", [-85], cut_ys)
    strip.rect("li1", -85, li_y0, 85, li_y1)
    if key == "x":
        return strip
    mcon_ys = contact_row(li_y0, li_y1, CUT, CUT_PITCH_MCON - CUT)
    strip.cuts("mcon", [-85], mcon_ys)
    yc = _via_y(key, w)
    m_lo = min(mcon_ys[0] - 60, yc - 75 - 85)
    m_hi = max(mcon_ys[-1] + CUT + 60, yc + 75 + 85)
    strip.rect("met1", -MET1_STRIP // 2, m_lo, MET1_STRIP // 2, m_hi)
    strip.cuts("via1", [-75], [yc - 75])
    return strip

"""Tap rings and tap strips, contacted up to met1."""

from ..layout import contact_row, grow
from ..tech import rule

CUT = rule("licon_size")
TAP = CUT + 2 * rule("licon_tap_enclose_one")
LI = CUT + 2 * rule("li_enclose_licon_one")
MET1 = CUT + 2 * rule("met1_enclose_mcon_one")
CUT_PITCH = 510  # licon.2 and ct.2 with room


def draw_ring(cell, inner, kind, net, sides=("bottom", "top", "left", "right"), label=True,
              met1_to=None):
    """Tap ring outside the box `inner` (x0, y0, x1, y1), or some of its sides.

    Horizontal sides run the full outer width and carry the corners. With met1_to, a
    horizontal side keeps its met1 and mcons left of that x, so that wiring may cross it."""
    x0, y0, x1, y1 = inner
    ox0, oy0, ox1, oy1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP
    implant = "psdm" if kind == "ptap" else "nsdm"
    bands = {
        "bottom": (ox0, oy0, ox1, y0),
        "top": (ox0, y1, ox1, oy1),
        "left": (ox0, y0, x0, y1),
        "right": (x1, y0, ox1, y1),
    }
    met1 = {}
    for side in sides:
        bx0, by0, bx1, by1 = bands[side]
        cell.rect("tap", bx0, by0, bx1, by1)
        cell.rect(implant, *grow((bx0, by0, bx1, by1), 125))
        if side in ("bottom", "top"):
            lane = (by0 + by1) // 2
            cell.rect("li1", bx0 + 40, lane - LI // 2, bx1 - 40, lane + LI // 2)
            m_end = bx1 - 60 if met1_to is None else met1_to
            met1[side] = cell.rect("met1", bx0 + 60, lane - MET1 // 2, m_end, lane + MET1 // 2)
            xs = contact_row(bx0 + 120, bx1 - 120, CUT, CUT_PITCH - CUT)
            cell.cuts("licon", xs, [lane - CUT // 2])
            cell.cuts("mcon", [x for x in xs if x + CUT + 60 <= m_end], [lane - CUT // 2])
        else:
            lane = (bx0 + bx1) // 2
            ends = ("bottom" in sides, "top" in sides)
            ly0 = by0 - (TAP // 2 if ends[0] else -40)
            ly1 = by1 + (TAP // 2 if ends[1] else -40)
            cell.rect("li1", lane - LI // 2, ly0, lane + LI // 2, ly1)
            met1[side] = cell.rect("met1", lane - MET1 // 2, ly0, lane + MET1 // 2, ly1)
            ys = contact_row(by0 + 120, by1 - 120, CUT, CUT_PITCH - CUT)
            for layer in ("licon", "mcon"):
                cell.cuts(layer, [lane - CUT // 2], ys)
    if label:
        cell.pin(net, "met1", met1["bottom" if "bottom" in sides else sides[0]])
    return (ox0, oy0, ox1, oy1)

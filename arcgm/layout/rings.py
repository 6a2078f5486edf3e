"""Guard rings: P+ tap in the substrate for NMOS groups, N+ tap in an n-well for PMOS groups."""

from . import rules as r
from .drawing import Drawing, LayoutError, spread

RING_WIDTH = 290
RING_CLEARANCE = 200
NWELL_ENCLOSE = 180
LI_INSET = (RING_WIDTH - r.LI_WIDTH) // 2
MET1_WIDTH = 260
MET1_INSET = (RING_WIDTH - MET1_WIDTH) // 2


def _sides(x0, y0, x1, y1, inset, width):
    """The four bars of a frame of one width, inset from the ring's outer edge."""
    a0, b0, a1, b1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
    return {
        "bottom": (a0, b0, a1, b0 + width),
        "top": (a0, b1 - width, a1, b1),
        "left": (a0, b0, a0 + width, b1),
        "right": (a1 - width, b0, a1, b1),
    }


def _cuts(drawing, li, layer, size, space, end, net):
    """Contacts spread along the li1 frame: its whole length on the top and bottom, clear of them on the sides."""
    x0, y0, x1, y1 = li["bottom"][0], li["bottom"][1], li["top"][2], li["top"][3]
    corner = r.LI_WIDTH + space
    for side in ("bottom", "top"):
        _, by0, _, by1 = li[side]
        for x in spread(x0 - LI_INSET + end, x1 + LI_INSET - end, size, space):
            drawing.rect(layer, x, by0, x + size, by1, net)
    for side in ("left", "right"):
        bx0, _, bx1, _ = li[side]
        for y in spread(y0 + corner, y1 - corner, size, space):
            drawing.rect(layer, bx0, y, bx1, y + size, net)


def ring_around(drawing: Drawing, group, kind, net, label=True):
    """Declare everything drawn so far as a device group for the ring check, and ring it; returns the outer box."""
    inner = drawing.bbox()
    drawing.groups.append({"name": group, "kind": kind, "net": net, "box": inner})
    return guard_ring(drawing, inner, kind, net, label=label)


def guard_ring(drawing: Drawing, inner, kind, net, label=True):
    """Draw a closed ring around the box `inner` and return its outer box."""
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"guard ring kind {kind} is neither nmos nor pmos")
    x0 = inner[0] - RING_CLEARANCE - RING_WIDTH
    y0 = inner[1] - RING_CLEARANCE - RING_WIDTH
    x1 = inner[2] + RING_CLEARANCE + RING_WIDTH
    y1 = inner[3] + RING_CLEARANCE + RING_WIDTH
    x0, y0 = x0 - x0 % r.GRID, y0 - y0 % r.GRID
    x1, y1 = x1 + (-x1) % r.GRID, y1 + (-y1) % r.GRID

    for box in _sides(x0, y0, x1, y1, 0, RING_WIDTH).values():
        drawing.rect("tap", *box, net=net)
    implant = "psdm" if kind == "nmos" else "nsdm"
    e = r.IMPLANT_ENCLOSE
    for box in _sides(x0 - e, y0 - e, x1 + e, y1 + e, 0, RING_WIDTH + 2 * e).values():
        drawing.rect(implant, *box)
    if kind == "pmos":
        drawing.rect("nwell", x0 - NWELL_ENCLOSE, y0 - NWELL_ENCLOSE, x1 + NWELL_ENCLOSE, y1 + NWELL_ENCLOSE, net=net)

    # licons along each side of the tap, clear of the corners
    li = _sides(x0, y0, x1, y1, LI_INSET, r.LI_WIDTH)
    for box in li.values():
        drawing.rect("li1", *box, net=net)
    _cuts(drawing, li, "licon", r.LICON, r.LICON_SPACE, LI_INSET + r.LI_LICON_ENCLOSE_END, net)

    # mcons and the met1 frame
    metal = _sides(x0, y0, x1, y1, MET1_INSET, MET1_WIDTH)
    for box in metal.values():
        drawing.rect("met1", *box, net=net)
    _cuts(drawing, li, "mcon", r.MCON, r.MCON_SPACE, MET1_INSET + r.MET1_MCON_ENCLOSE_END, net)

    if label:
        drawing.pin(net, "met1", metal["top"])
    return (x0, y0, x1, y1)

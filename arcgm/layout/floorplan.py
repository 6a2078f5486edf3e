"""Floorplan of the whole OTA: every device group and the capacitor array placed, with routing channels kept free."""

from dataclasses import dataclass

from . import rules as r
from .drawing import Drawing, LayoutError

# Routing channels are reserved here so that the footprint the optimiser minimises already holds the
# wiring of the routed layout. A channel carries one horizontal or vertical track per net that runs along
# it, met1 or met2 at TRACK_PITCH, with CHANNEL_MARGIN to the ring or well on either side.
TRACK_PITCH = 560
CHANNEL_MARGIN = 600

# nets that run along each channel
CHANNELS = {
    "below_loads": ("outp", "outn", "cmfb", "vcasp", "vbref", "vdd"),
    "below_cascodes": ("xp", "xn", "vcasn"),
    "below_pair": ("tail", "inp", "inn", "vss"),
    "below_caps": ("csp_top", "csp_bottom", "csn_top", "csn_bottom", "cmfb", "outp", "outn"),
    "beside_stack": ("outp", "outn", "cmfb", "vbref", "vcm", "ph1", "ph2", "vss"),
}

# the signal stack under the loads, top to bottom, and the CMFB column beside it
STACK = (("ncascode_array", "below_cascodes"), ("input_pair", "below_pair"), ("tail_bias", None))
CMFB = (("cmfb_caps", "below_caps"), ("cmfb_switches", None))
CELLS = ("pload_array",) + tuple(name for name, _ in STACK + CMFB)


def channel(name):
    return 2 * CHANNEL_MARGIN + len(CHANNELS[name]) * TRACK_PITCH


@dataclass(frozen=True)
class Placement:
    cell: str
    drawing: Drawing
    dx: int
    dy: int

    @property
    def box(self):
        x0, y0, x1, y1 = self.drawing.bbox()
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


def _snap_down(value):
    return value - value % r.GRID


def _column(drawings, order, left, top):
    """Cells stacked downward from top with their left edges on left; returns placements and the bottom."""
    placed = []
    for cell, below in order:
        x0, y0, x1, y1 = drawings[cell].bbox()
        placement = Placement(cell, drawings[cell], left - x0, top - y1)
        placed.append(placement)
        top = placement.box[1] - (channel(below) if below else 0)
    return placed, placed[-1].box[1]


def _width(drawings, order):
    return max(drawings[cell].bbox()[2] - drawings[cell].bbox()[0] for cell, _ in order)


def place(drawings):
    """Placements of every cell. The loads span the top; under them the stack column, centred on the loads'
    axis, and the CMFB column to its right, the two columns' tops level below the load channel."""
    missing = [cell for cell in CELLS if cell not in drawings]
    if missing:
        raise LayoutError(f"the floorplan needs the cells {', '.join(missing)}")
    loads = drawings["pload_array"]
    lx0, ly0, lx1, ly1 = loads.bbox()
    top = Placement("pload_array", loads, -lx0, -ly0)
    shelf = top.box[1] - channel("below_loads")

    stack_width = _width(drawings, STACK)
    stack_left = _snap_down((top.box[0] + top.box[2] - stack_width) // 2)
    stack, _ = _column(drawings, [(cell, below) for cell, below in STACK], stack_left, shelf)
    stack = [_centred(item, stack_left, stack_width) for item in stack]
    cmfb_left = stack_left + stack_width + channel("beside_stack")
    cmfb, _ = _column(drawings, CMFB, cmfb_left, shelf)
    return [top] + stack + cmfb


def _centred(placement, left, width):
    x0, _, x1, _ = placement.box
    shift = _snap_down(left + (width - (x1 - x0)) // 2 - x0)
    return Placement(placement.cell, placement.drawing, placement.dx + shift, placement.dy)


def telescopic_ota(drawings):
    """The placed cell, each group a subcell by reference; nothing is routed yet."""
    top = Drawing("telescopic_ota")
    for placement in place(drawings):
        top.reference(placement.drawing, placement.dx, placement.dy)
    return top


def footprint_nm2(drawings):
    boxes = [placement.box for placement in place(drawings)]
    x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    return (x1 - x0) * (y1 - y0)

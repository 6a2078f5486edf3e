"""Floorplan of the whole OTA: every device group and the capacitor array placed in shelves, with routing channels kept free."""

from dataclasses import dataclass
from itertools import product

from . import rules as r
from .drawing import Drawing, LayoutError

# Routing channels are reserved here, so that the footprint the optimiser minimises already holds the
# wiring of the routed layout. A channel carries one track, met1 or met2 at TRACK_PITCH (twice the least
# width, at the least space), for every net that must cross it, with CHANNEL_MARGIN to the ring or well
# on either side. Two margins keep the 1.27 um that n-wells of two cells need between them.
TRACK_PITCH = 420
CHANNEL_MARGIN = 640

# the signal path, top to bottom, and the CMFB cells that may join any shelf
SIGNAL = ("pload_array", "ncascode_array", "input_pair", "tail_bias")
CMFB = ("cmfb_caps", "cmfb_switches")
CELLS = SIGNAL + CMFB
# longest side over the shortest; a long thin block is hard to place and route beside others
MAX_ASPECT = 3


def channel(nets):
    return 2 * CHANNEL_MARGIN + len(nets) * TRACK_PITCH


def _nets(drawing):
    return {label.text for label in drawing.labels}


def crossing(upper, lower):
    """Nets with a pin in a cell on each side of a channel, which a track must carry across it."""
    return sorted(set().union(*upper) & set().union(*lower))


@dataclass(frozen=True)
class Placement:
    cell: str
    drawing: Drawing
    dx: int
    dy: int
    own_box: tuple         # the drawing's bounding box, kept because drawing it again takes milliseconds

    @property
    def box(self):
        x0, y0, x1, y1 = self.own_box
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


@dataclass(frozen=True)
class _Group:
    drawing: Drawing
    box: tuple
    nets: frozenset


def groups(drawings):
    return {cell: _Group(drawing, drawing.bbox(), frozenset(_nets(drawing))) for cell, drawing in drawings.items()}


def arrangements():
    """Every way to cut the signal path into shelves, with each CMFB cell at the end of a shelf or in a
    shelf of its own below them, in a fixed order."""
    found = []
    for cuts in product((False, True), repeat=len(SIGNAL) - 1):
        shelves = [[SIGNAL[0]]]
        for cell, cut in zip(SIGNAL[1:], cuts):
            if cut:
                shelves.append([cell])
            else:
                shelves[-1].append(cell)
        for homes in product(range(len(shelves) + 1), repeat=len(CMFB)):
            arranged = [list(shelf) for shelf in shelves] + [[]]
            for cell, home in zip(CMFB, homes):
                arranged[home].append(cell)
            found.append(tuple(tuple(shelf) for shelf in arranged if shelf))
    return found


def _shelf(groups, cells, top):
    """Cells left to right from x 0 with their tops on top, a channel between neighbours; returns the placements."""
    placed, left = [], 0
    for index, cell in enumerate(cells):
        group = groups[cell]
        x0, y0, x1, y1 = group.box
        placed.append(Placement(cell, group.drawing, left - x0, top - y1, group.box))
        if index + 1 < len(cells):
            nets = crossing([groups[c].nets for c in cells[:index + 1]], [groups[c].nets for c in cells[index + 1:]])
            left += x1 - x0 + channel(nets)
    return placed


def _shift(placement, dx):
    return Placement(placement.cell, placement.drawing, placement.dx + dx, placement.dy, placement.own_box)


def arrange(groups, shelves):
    """Placements of one arrangement, shelves stacked downward and each centred on the widest."""
    placed, top = [], 0
    for index, cells in enumerate(shelves):
        shelf = _shelf(groups, cells, top)
        placed.append(shelf)
        if index + 1 < len(shelves):
            above = [groups[cell].nets for row in shelves[:index + 1] for cell in row]
            below = [groups[cell].nets for row in shelves[index + 1:] for cell in row]
            top = min(item.box[1] for item in shelf) - channel(crossing(above, below))
    widths = [max(item.box[2] for item in shelf) for shelf in placed]
    widest = max(widths)
    return [_shift(item, _snap((widest - width) // 2)) for shelf, width in zip(placed, widths) for item in shelf]


def _snap(value):
    return value - value % r.GRID


def outline(placements):
    boxes = [placement.box for placement in placements]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def area_nm2(placements):
    x0, y0, x1, y1 = outline(placements)
    return (x1 - x0) * (y1 - y0)


def aspect(placements):
    x0, y0, x1, y1 = outline(placements)
    return max(x1 - x0, y1 - y0) / min(x1 - x0, y1 - y0)


def place(drawings):
    """The arrangement with the least bounding box within MAX_ASPECT, the first of equal ones."""
    missing = [cell for cell in CELLS if cell not in drawings]
    if missing:
        raise LayoutError(f"the floorplan needs the cells {', '.join(missing)}")
    found = groups(drawings)
    best = None
    for shelves in arrangements():
        placed = arrange(found, shelves)
        area = area_nm2(placed)
        if aspect(placed) <= MAX_ASPECT and (best is None or area < best[0]):
            best = (area, placed)
    if best is None:
        raise LayoutError(f"no arrangement of the cells keeps the floorplan within {MAX_ASPECT}:1")
    return best[1]


def telescopic_ota(drawings):
    """The placed cell, each group a subcell by reference; nothing is routed yet."""
    top = Drawing("telescopic_ota")
    for placement in place(drawings):
        top.reference(placement.drawing, placement.dx, placement.dy)
    return top


def footprint_nm2(drawings):
    return area_nm2(place(drawings))

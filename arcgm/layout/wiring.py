"""Wiring capacitance of a cell's conductors by the rules that Magic extracts with."""

from math import atan, pi

from . import regions
from .rules import GRID

# Magic's rules for style ngspice() in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, in aF/um2 and
# aF/um: defaultareacap and defaultperimeter to the substrate, defaultsidewall (value and offset in um)
# within a layer, defaultoverlap as (upper, lower) and defaultsideoverlap as (edge, other layer).
AREA = {"poly": 106.13, "li1": 36.99, "met1": 25.78, "met2": 17.5}
PERIMETER = {"poly": 55.27, "li1": 40.70, "met1": 40.57, "met2": 37.76}
SIDEWALL = {"poly": (16.0, 0.0), "li1": (25.5, 0.14), "met1": (44.0, 0.25), "met2": (50.0, 0.3)}
OVERLAP = {
    ("li1", "diff"): 55.3, ("li1", "poly"): 94.16,
    ("met1", "diff"): 33.6, ("met1", "poly"): 44.81, ("met1", "li1"): 114.20,
    ("met2", "diff"): 20.8, ("met2", "poly"): 24.50, ("met2", "li1"): 37.56, ("met2", "met1"): 133.86,
}
SIDE_OVERLAP = {
    ("li1", "diff"): 44.27, ("li1", "poly"): 51.85, ("poly", "li1"): 25.14,
    ("met1", "diff"): 43.10, ("met1", "poly"): 46.72, ("poly", "met1"): 16.69,
    ("met1", "li1"): 59.50, ("li1", "met1"): 34.70,
    ("met2", "diff"): 39.54, ("met2", "poly"): 41.22, ("poly", "met2"): 11.17,
    ("met2", "li1"): 46.28, ("li1", "met2"): 21.74, ("met2", "met1"): 67.05, ("met1", "met2"): 48.19,
}
HALO = 8000        # nm, sidehalo and fringeshieldhalo of the same style

# Magic spreads the fringe field of an edge over the distance d beyond it as 2/pi * atan(m * d), where m
# is 0.02 (FRINGE_MULT in Magic's extract/ExtTech.c) times the area or overlap value of the pair in aF/um2.
FRINGE_MULT = 0.02

# Magic's planes, bottom up. Diffusion, gates and field poly share the first. The rules treat a gate
# as poly and a tap as diffusion.
PLANE = {"diff": 0, "tap": 0, "fet": 0, "poly": 0, "li1": 1, "met1": 2, "met2": 3}
PLANES = 4
RULE = {"fet": "poly", "tap": "diff"}

SUBSTRATE = "substrate"
PIECE = 4000       # nm


def capacitance_af(conductors, wanted):
    """aF from each wanted net to every other net and to the substrate (wells included).

    A conductor is (box, net, kind) with the box in nm. Poly, li1, met1 and met2 are wiring. Diff, fet
    and tap are parts of devices, which shield the substrate and take capacitance from the wiring.
    """
    cell = _Cell(conductors, wanted)
    groups = {}
    for box, net, kind in conductors:
        if kind in AREA:
            cell.area(box, net, kind)
            groups.setdefault((net, kind), []).append(box)
    for (net, kind), boxes in groups.items():
        for edge in regions.outline(boxes):
            # the edge of field poly along a gate is inside the device
            if kind == "poly" and any(c[2] == "fet" for c in cell.planes[0].near(_beyond(edge, GRID))):
                continue
            cell.edge(edge, net, kind)
    return cell.by_net


class _Cell:
    def __init__(self, conductors, wanted):
        self.by_net = {net: {} for net in wanted}
        self.wanted = regions.Index([c for c in conductors if c[1] in self.by_net])
        on_plane = [[c for c in conductors if PLANE[c[2]] == plane] for plane in range(PLANES)]
        self.planes = [regions.Index(shapes) for shapes in on_plane]
        self.facing = [regions.Facing(shapes) for shapes in on_plane]

    def couple(self, net, other, value):
        if net == other or not value:
            return
        for one, two in ((net, other), (other, net)):
            if one in self.by_net:
                self.by_net[one][two] = self.by_net[one].get(two, 0.0) + value

    def ground(self, net, value):
        if net in self.by_net:
            self.by_net[net][SUBSTRATE] = self.by_net[net].get(SUBSTRATE, 0.0) + value

    def concerns(self, net, box):
        """Whether the net is wanted or box reaches a wanted conductor."""
        return net in self.by_net or bool(self.wanted.near(box))

    def area(self, box, net, kind):
        """Area capacitance to what lies under the box on the nearest plane, or to the substrate."""
        if not self.concerns(net, box):
            return
        remaining = [box]
        for plane in range(PLANE[kind] - 1, -1, -1):
            below = self.planes[plane].near(box)
            for piece in remaining:
                for other, other_net, other_kind in below:
                    common = regions.overlap(piece, other)
                    if common:
                        value = OVERLAP[kind, RULE.get(other_kind, other_kind)]
                        self.couple(net, other_net, value * regions.area([common]) / 1e6)
            remaining = regions.cut(remaining, [c[0] for c in below])
        self.ground(net, AREA[kind] * regions.area(remaining) / 1e6)

    def edge(self, edge, net, kind):
        """Fringe and sidewall capacitance of an edge, part by part of its nearest neighbour on its plane."""
        for low, high, distance, neighbour in self.facing[PLANE[kind]].nearest(edge, HALO):
            length = (high - low) / 1000
            if neighbour is None:
                self.ground(net, PERIMETER[kind] * length)
            else:
                # a neighbour keeps the fringe beyond it from the substrate
                self.ground(net, PERIMETER[kind] * length * _spread(AREA[kind], 0, distance))
                if neighbour[2] == kind and distance > 0:
                    value, offset = SIDEWALL[kind]
                    # both facing edges are walked, so each adds half of the pair's sidewall capacitance
                    self.couple(net, neighbour[1], value * length / (distance / 1000 + offset) / 2)
            if distance == 0:
                continue
            # a long edge is taken in pieces, so that each window meets few shapes
            for start in range(low, high, PIECE):
                stop = min(start + PIECE, high)
                vertical = edge[4] in "LR"
                part = (edge[0], start, edge[2], stop, edge[4]) if vertical else (start, edge[1], stop, edge[3], edge[4])
                self.fringe(part, distance, net, kind)

    def fringe(self, edge, depth, net, kind):
        """Fringe of an edge onto the other planes within depth, each plane shielding the ones beyond it."""
        window = _beyond(edge, depth)
        if not self.concerns(net, window):
            return
        for step in (-1, 1):
            shields = []
            plane = PLANE[kind] + step
            while 0 <= plane < PLANES:
                found = self.planes[plane].near(window)
                for box, other, other_kind in found:
                    if net in self.by_net or other in self.by_net:
                        common = regions.overlap(window, box)
                        for piece in regions.cut([common], shields) if shields else [common]:
                            self.fringe_onto(edge, piece, net, kind, other, RULE.get(other_kind, other_kind), step < 0)
                shields += [c[0] for c in found]
                plane += step

    def fringe_onto(self, edge, box, net, kind, other, other_kind, downward):
        low, high, near, far = _extent(edge, box)
        length = (high - low) / 1000
        value = SIDE_OVERLAP.get((kind, other_kind))
        if value:
            pair = (kind, other_kind) if downward else (other_kind, kind)
            self.couple(net, other, value * length * _spread(OVERLAP[pair], near, far))
        # what falls on a plane below no longer reaches the substrate
        if downward:
            self.ground(net, -PERIMETER[kind] * length * _spread(AREA[kind], near, far))


def _spread(capacitance, near, far):
    """Share of an edge's fringe that lands between near and far nm from it."""
    m = capacitance * FRINGE_MULT / 1000
    return 2 / pi * (atan(m * far) - atan(m * near))


def _beyond(edge, depth):
    x0, y0, x1, y1, side = edge
    return {"L": (x0 - depth, y0, x0, y1), "R": (x1, y0, x1 + depth, y1),
            "B": (x0, y0 - depth, x1, y0), "T": (x0, y1, x1, y1 + depth)}[side]


def _extent(edge, box):
    """Span of box along the edge, and its near and far distance from the edge, in nm."""
    x0, y0, x1, y1, side = edge
    if side == "L":
        return box[1], box[3], max(0, x0 - box[2]), x0 - box[0]
    if side == "R":
        return box[1], box[3], max(0, box[0] - x1), box[2] - x1
    if side == "B":
        return box[0], box[2], max(0, y0 - box[3]), y0 - box[1]
    return box[0], box[2], max(0, box[1] - y1), box[3] - y1

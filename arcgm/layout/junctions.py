"""Drain and source junctions (AD, AS, PD, PS) of every kit MOS instance of a cell, from the generator's drawing."""

import math
import re
from dataclasses import dataclass

from . import build
from .drawing import LayoutError
from .estimate import EstimateError, diffusion_by_net, drawn_conductors, shared_edge

# the cells whose netlists hold kit MOS instances; cmfb_caps holds none
CELLS = ("input_pair", "ncascode_array", "pload_array", "tail_bias", "cmfb_switches")

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
# agreement of the sums with the drawn diffusion, in um2 and um: far below a nm of any edge
EXACT = 1e-9


class JunctionError(LayoutError):
    """The drawing and the netlist's instances can't be matched, or an input is not what it should be."""


@dataclass(frozen=True)
class Instance:
    """A kit MOS instance as a netlist template writes it."""

    name: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Junction:
    """Drain and source diffusion of one instance: areas in um2, perimeters in um with the gate edge."""

    ad: float
    as_: float
    pd: float
    ps: float

    def spice(self):
        return f"AD={_number(self.ad)} AS={_number(self.as_)} PD={_number(self.pd)} PS={_number(self.ps)}"


@dataclass(frozen=True)
class Diffusion:
    """The whole source and drain diffusion drawn on one net, and the share of it beside dummy fingers."""

    area_um2: float
    perimeter_um: float
    dummy_area_um2: float = 0.0
    dummy_perimeter_um: float = 0.0


def cell_junctions(cell, sizing):
    """AD, AS, PD and PS of every instance name that the cell's netlist template writes."""
    from .. import netlist

    return junctions(cell, sizing, netlist.instances(cell, sizing))


def junctions(cell, sizing, instances):
    """AD, AS, PD and PS by instance name, for the instances of a cell's netlist, the cell drawn in memory."""
    return drawing_junctions(cell, _build(cell, sizing), instances)


def drawing_junctions(cell, drawing, instances):
    """AD, AS, PD and PS by instance name, for the instances of a netlist and a drawing of its cell.

    Each instance is matched to a drawn gate on the same gate net between diffusion on its drain and
    source nets, and must have that gate's width and length. Drawn gates and instances of one kind
    are paired in the order the drawing holds them (bottom to top, then left to right) and the
    netlist writes them; a kind drawn more or less often than it is written fails.
    """
    instances = _checked(cell, instances)
    drawn = _drawn(cell, drawing)
    gates = _real_gates(cell, drawn)
    terminals = _split(cell, drawn, gates)
    found = _match(cell, instances, drawn, gates, terminals)
    _check_sums(cell, found, instances, drawn.totals)
    return found


def diffusion(cell, sizing):
    """The whole source and drain diffusion drawn on each net of a cell, with the dummies' share."""
    return drawing_diffusion(cell, _build(cell, sizing))


def drawing_diffusion(cell, drawing):
    drawn = _drawn(cell, drawing)
    return {net: Diffusion(area, perimeter, *drawn.dummy_share.get(net, (0.0, 0.0)))
            for net, (area, perimeter) in drawn.totals.items()}


def _build(cell, sizing):
    if cell not in CELLS:
        raise JunctionError(f"no kit MOS instances in cell {cell}; the cells with them are {', '.join(CELLS)}")
    return build(cell, sizing)


# the drawing

@dataclass
class _Piece:
    box: tuple
    net: str
    gates: list           # indices into _Drawn.gates beside this piece


@dataclass
class _Gate:
    box: tuple
    net: str
    pieces: list          # (piece index, shared edge in nm), one on each side
    piece_nets: tuple = ()

    @property
    def dummy(self):
        """A dummy finger: its gate, source and drain on one net."""
        return all(net == self.net for net in self.piece_nets)


@dataclass
class _Drawn:
    pieces: list
    gates: list
    totals: dict          # net -> (area um2, perimeter um), as estimate.diffusion_by_net sums it
    dummy_share: dict     # net -> (area um2, perimeter um) beside dummy fingers


def _drawn(cell, drawing):
    try:
        conductors = drawn_conductors(cell, drawing)
    except EstimateError as error:
        raise JunctionError(str(error)) from error
    pieces = [_Piece(box, net, []) for box, net, kind in conductors if kind == "diff"]
    gates = [_Gate(box, net, []) for box, net, kind in conductors if kind == "fet"]
    for index, gate in enumerate(gates):
        for number, piece in enumerate(pieces):
            edge = shared_edge(piece.box, gate.box)
            if edge:
                gate.pieces.append((number, edge))
                piece.gates.append(index)
        if len(gate.pieces) != 2:
            raise JunctionError(f"{cell}: the gate on {gate.net} at ({gate.box[0]}, {gate.box[1]}) nm has "
                                f"{len(gate.pieces)} source or drain pieces beside it, not two")
        gate.piece_nets = tuple(pieces[number].net for number, _ in gate.pieces)
    totals = {net: (values[0], values[1]) for net, values in diffusion_by_net(conductors).items()}
    drawn = _Drawn(pieces, gates, totals, {})
    drawn.dummy_share = _dummy_share(drawn)
    return drawn


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1]) / 1e6


def _perimeter(box):
    return 2 * (box[2] - box[0] + box[3] - box[1]) / 1e3


def _dummy_share(drawn):
    """Area and perimeter that Magic gives to dummy fingers, as it halves a piece between the gates beside it."""
    share = {}
    for piece in drawn.pieces:
        if not piece.gates:
            continue
        part = sum(1 for index in piece.gates if drawn.gates[index].dummy) / len(piece.gates)
        area, perimeter = share.get(piece.net, (0.0, 0.0))
        share[piece.net] = (area + part * _area(piece.box), perimeter + part * _perimeter(piece.box))
    return share


def _real_gates(cell, drawn):
    real = [index for index, gate in enumerate(drawn.gates) if not gate.dummy]
    for index in real:
        gate = drawn.gates[index]
        if gate.piece_nets[0] == gate.piece_nets[1]:
            raise JunctionError(f"{cell}: the gate on {gate.net} at ({gate.box[0]}, {gate.box[1]}) nm has "
                                f"{gate.piece_nets[0]} on both sides and is no dummy")
    return real


def _stretches(drawn):
    """Pieces joined across dummy fingers, each stretch as a list of piece indices."""
    parent = list(range(len(drawn.pieces)))

    def root(number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    for gate in drawn.gates:
        if gate.dummy:
            first, second = (root(number) for number, _ in gate.pieces)
            parent[second] = first
    found = {}
    for number in range(len(drawn.pieces)):
        found.setdefault(root(number), []).append(number)
    return list(found.values())


def _split(cell, drawn, real):
    """Area and perimeter of each real gate's terminal on each side, by (gate index, net).

    Magic gives each gate the diffusion pieces beside it, halving a piece between two gates, and counts
    the gate edge in the perimeter (the kit's models set permod = 1). The schematic has no dummies, so
    the pieces joined across dummy fingers form one stretch, which goes to the real fingers beside it,
    split evenly. A stretch with no real finger beside it is spread over every terminal on its net.
    Every net's terminals then add up to all the diffusion drawn on it, the dummies' share included.
    """
    terminals = {(index, net): [0.0, 0.0] for index in real for net in drawn.gates[index].piece_nets}
    orphans = {}
    real_set = set(real)
    for stretch in _stretches(drawn):
        net = drawn.pieces[stretch[0]].net
        area = sum(_area(drawn.pieces[number].box) for number in stretch)
        perimeter = sum(_perimeter(drawn.pieces[number].box) for number in stretch)
        # the real gates beside the stretch, with the length of their edge on it
        edges = {}
        for number in stretch:
            for index in drawn.pieces[number].gates:
                if index in real_set:
                    edge = dict(drawn.gates[index].pieces)[number]
                    edges[index] = edges.get(index, 0) + edge / 1e3
        if not edges:
            sums = orphans.setdefault(net, [0.0, 0.0])
            sums[0] += area
            sums[1] += perimeter
            continue
        rest = perimeter - sum(edges.values())
        for index, edge in edges.items():
            terminal = terminals[(index, net)]
            terminal[0] += area / len(edges)
            terminal[1] += rest / len(edges) + edge
    for net, (area, perimeter) in orphans.items():
        on_net = [key for key in terminals if key[1] == net]
        if not on_net:
            raise JunctionError(f"{cell}: {area:.4g} um2 of diffusion on {net} lies beside no device "
                                f"of the netlist, so no instance can carry it")
        for key in on_net:
            terminals[key][0] += area / len(on_net)
            terminals[key][1] += perimeter / len(on_net)
    return terminals


# the netlist's instances

def _checked(cell, instances):
    try:
        instances = list(instances)
    except TypeError as error:
        raise JunctionError(f"{cell}: the instances must be a list of Instance, not {instances!r}") from error
    if not instances:
        raise JunctionError(f"{cell}: the netlist writes no kit MOS instance")
    names = set()
    for instance in instances:
        if not isinstance(instance, Instance):
            raise JunctionError(f"{cell}: {instance!r} is not an Instance")
        if instance.name in names:
            raise JunctionError(f"{cell}: instance {instance.name} is written twice")
        names.add(instance.name)
        for value in (instance.w_um, instance.l_um):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise JunctionError(f"{cell}: instance {instance.name} has W or L {value!r}, not a positive number")
        if instance.drain == instance.source:
            raise JunctionError(f"{cell}: instance {instance.name} has its drain and source on {instance.drain}")
    return instances


def parse_instances(text, cell):
    """The kit MOS instances of a netlist as the templates write them, each on one line:
    name, drain, gate, source, bulk, model, then W=, L= and nf= and nothing else."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] or line[0] in "*." or not line.strip():
            continue
        fields = line.split()
        at = f"{cell} line {number}"
        if fields[0][0] not in "xX" or len(fields) < 6:
            raise JunctionError(f"{at}: {line.strip()!r} is not a kit MOS instance")
        name, drain, gate, source, _bulk, model, *values = fields
        if not KIT_MOS.match(model):
            raise JunctionError(f"{at}: {name} is a {model}, not a kit MOS")
        settings = {}
        for item in values:
            key, sign, value = item.partition("=")
            if not sign or key.upper() in settings:
                raise JunctionError(f"{at}: {name} has {item!r}")
            settings[key.upper()] = value
        if set(settings) != {"W", "L", "NF"} or settings["NF"] != "1":
            raise JunctionError(f"{at}: {name} must give W, L and nf=1 alone, not {' '.join(values)}")
        try:
            w, l = float(settings["W"]), float(settings["L"])
        except ValueError as error:
            raise JunctionError(f"{at}: {name} has W={settings['W']} L={settings['L']}") from error
        found.append(Instance(name, drain, gate, source, w, l))
    return found


# pairing and checking

def _kind(gate, nets):
    return gate, tuple(sorted(nets))


def _match(cell, instances, drawn, real, terminals):
    """Each instance's drain and source terminal, from the drawn gate that it is paired with."""
    by_kind = {}
    for index in sorted(real, key=lambda index: (drawn.gates[index].box[1], drawn.gates[index].box[0])):
        gate = drawn.gates[index]
        by_kind.setdefault(_kind(gate.net, gate.piece_nets), []).append(index)
    written = {}
    for instance in instances:
        written.setdefault(_kind(instance.gate, (instance.drain, instance.source)), []).append(instance)
    for kind in sorted(set(by_kind) | set(written)):
        count, wanted = len(by_kind.get(kind, [])), len(written.get(kind, []))
        if count != wanted:
            gate, (first, second) = kind
            raise JunctionError(f"{cell}: {count} gates on {gate} between {first} and {second} are drawn, "
                                f"and the netlist writes {wanted}")
    found = {}
    for kind, group in written.items():
        for instance, index in zip(group, by_kind[kind]):
            gate = drawn.gates[index]
            width = gate.pieces[0][1]
            length = (gate.box[2] - gate.box[0]) * (gate.box[3] - gate.box[1]) // width
            if (round(instance.w_um * 1000), round(instance.l_um * 1000)) != (width, length):
                raise JunctionError(f"{cell}: instance {instance.name} has W={instance.w_um} L={instance.l_um}, "
                                    f"and its gate is drawn {width / 1000} um wide and {length / 1000} um long")
            ad, pd = terminals[(index, instance.drain)]
            as_, ps = terminals[(index, instance.source)]
            found[instance.name] = Junction(ad, as_, pd, ps)
    return found


def _check_sums(cell, found, instances, totals):
    sums = {}
    for instance in instances:
        junction = found[instance.name]
        for net, area, perimeter in ((instance.drain, junction.ad, junction.pd), (instance.source, junction.as_, junction.ps)):
            area_sum, perimeter_sum = sums.get(net, (0.0, 0.0))
            sums[net] = (area_sum + area, perimeter_sum + perimeter)
    for net in sorted(set(sums) | set(totals)):
        got, drawn = sums.get(net, (0.0, 0.0)), totals.get(net, (0.0, 0.0))
        if any(abs(a - b) > EXACT * max(1.0, abs(b)) for a, b in zip(got, drawn)):
            raise JunctionError(f"{cell}: the instances on {net} carry {got[0]:.6g} um2 and {got[1]:.6g} um, "
                                f"where {drawn[0]:.6g} um2 and {drawn[1]:.6g} um are drawn")


def _number(value):
    """A value in um or um2 as the netlist writes it: enough digits for a sum of many to stay exact.
    The kit's combined library sets `.option scale=1.0u`, so AD=0.42 is 0.42 um2 and PD=3.28 is 3.28 um."""
    return f"{value:.9g}"

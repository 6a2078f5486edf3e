"""Junction and wiring capacitance that the drawn cells add to outp, xp and yp, before any GDS exists."""

from collections.abc import Mapping
from dataclasses import dataclass, field, fields

from .. import sizing as sizing_file
from . import regions
from .cells import input_pair, ncascode_array, pload_array
from .drawing import LayoutError
from .wiring import capacitance_af

NODES = ("outp", "xp", "yp")
DEVICES = ("m1", "m2", "m3", "m4")
CELLS = {
    "input_pair": (input_pair, ("m1",)),
    "ncascode_array": (ncascode_array, ("m2",)),
    "pload_array": (pload_array, ("m3", "m4")),
}


class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    area: float        # fF/um2
    sidewall: float    # fF/um, edges away from the gate
    gate_edge: float   # fF/um, edges along the gate


# BSIM4 cjs, cjsws and cjswgs, the same in every bin of the three models in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice. At tt, parameters_fet_tt.spice sets
# sw_nsd_pw_cj = 0.00135 and sw_psd_nw_cj = 0.0007408, and models_global.spice scales the sidewalls by
# sw_func_nsd_pw_cj = sw_nsd_pw_cj / 1.35e-3 (1 here) and sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4.
# The models set permod = 1, so PD and PS include the gate edge, which BSIM4 prices with cjswgs.
PSD_NW_SCALE = 0.0007408 / 7.3802e-4
JUNCTION = {
    "nfet_01v8": Junction(1.35, 0.0367354204, 0.238232788),
    "nfet_01v8_lvt": Junction(1.21, 0.03230311424, 0.1795291232),
    "pfet_01v8": Junction(0.7408, 0.09888892 * PSD_NW_SCALE, 0.239155046 * PSD_NW_SCALE),
}


@dataclass(frozen=True)
class NodeCapacitance:
    """What the drawn cells add to one node. Areas in um2, lengths in um, capacitance in fF."""

    junction_area_um2: float = 0.0
    junction_perimeter_um: float = 0.0   # gate edges included, as Magic writes PD and PS
    gate_edge_um: float = 0.0
    dummy_area_um2: float = 0.0          # the share that Magic gives to dummy fingers
    dummy_perimeter_um: float = 0.0
    junction_ff: float = 0.0
    wiring_ff: float = 0.0
    wiring_by_net: dict = field(default_factory=dict)   # each other net, and "substrate" for substrate and wells

    @property
    def total_ff(self):
        return self.junction_ff + self.wiring_ff

    def __add__(self, other):
        wiring = dict(self.wiring_by_net)
        for net, value in other.wiring_by_net.items():
            wiring[net] = wiring.get(net, 0.0) + value
        sums = {item.name: getattr(self, item.name) + getattr(other, item.name)
                for item in fields(self) if item.name != "wiring_by_net"}
        return NodeCapacitance(**sums, wiring_by_net=dict(sorted(wiring.items())))


def node_capacitance(parts):
    """Junction and wiring capacitance of outp, xp and yp, each summed over the cells that hold it.

    parts maps m1 to m4 to their checked Devices, as sizing.parts returns them. The cells are drawn
    in memory, as footprint() draws them. The junction is priced at zero bias, its largest value in
    normal operation. The wiring follows Magic's extraction rules, with every other net, the substrate
    and the wells taken as AC ground, so wiring_ff is the sum of wiring_by_net.
    """
    devices = _devices(parts)
    total = {net: NodeCapacitance() for net in NODES}
    for cell in CELLS:
        for net, share in _cell(cell, devices).items():
            total[net] = total[net] + share
    return total


def cell_capacitance(cell, parts):
    """The share of one cell in node_capacitance, for the nodes whose net the cell holds."""
    if cell not in CELLS:
        raise EstimateError(f"no estimate for cell {cell}; the cells are {', '.join(CELLS)}")
    return _cell(cell, _devices(parts))


def junction_ff(junction, area, perimeter, gate_edge):
    """Zero-bias junction capacitance of diffusion with this area (um2), perimeter and gate edge (um)."""
    return junction.area * area + junction.sidewall * (perimeter - gate_edge) + junction.gate_edge * gate_edge


def _cell(cell, devices):
    draw, names = CELLS[cell]
    try:
        drawing = draw(*(devices[name] for name in names))
    except LayoutError as error:
        raise EstimateError(str(error)) from error
    conductors = drawn_conductors(cell, drawing)
    junction = JUNCTION[_model(cell, devices, names)]
    diffusion = diffusion_by_net(conductors)
    wiring = capacitance_af(conductors, NODES)
    found = {}
    for net in NODES:
        if net not in diffusion and not wiring[net]:
            continue
        area, perimeter, gate_edge, dummy_area, dummy_perimeter = diffusion.get(net, (0.0,) * 5)
        by_net = {other: value / 1000 for other, value in sorted(wiring[net].items())}
        found[net] = NodeCapacitance(area, perimeter, gate_edge, dummy_area, dummy_perimeter,
                                     junction_ff(junction, area, perimeter, gate_edge), sum(by_net.values()), by_net)
    return found


def _devices(parts):
    """The devices m1 to m4, checked again as the sizing reader checks them."""
    if not isinstance(parts, Mapping):
        raise EstimateError(f"parts must map device names to devices, not {type(parts).__name__}")
    devices = {}
    for name in DEVICES:
        if name not in parts:
            raise EstimateError(f"part {name} is missing")
        part = parts[name]
        if not isinstance(part, sizing_file.Device):
            raise EstimateError(f"part {name} is not a device from the sizing reader: {part!r}")
        if part.name != name:
            raise EstimateError(f"part {name} holds device {part.name}")
        values = (part.w, part.l, part.fingers)
        if any(isinstance(value, bool) or not isinstance(value, int) for value in values):
            raise EstimateError(f"part {name}: w, l and fingers must be whole numbers, not {values}")
        table = {"model": part.model, "w": part.w / 1000, "l": part.l / 1000, "fingers": part.fingers}
        try:
            devices[name] = sizing_file.device({"device": {name: table}}, name)
        except sizing_file.SizingError as error:
            raise EstimateError(f"part {name}: {error}") from error
    return devices


def _model(cell, devices, names):
    models = sorted({devices[name].model for name in names})
    if len(models) > 1:
        raise EstimateError(f"{cell} holds {' and '.join(names)} on different models ({', '.join(models)}), "
                            f"and the estimate takes one junction model for a cell")
    return models[0]


def _by_net(cell, drawing, layer):
    by_net = {}
    for box, net in zip(drawing.shapes.get(layer, []), drawing.nets.get(layer, [])):
        if net is None:
            raise EstimateError(f"{cell}: the {layer} shape at ({box[0]}, {box[1]}) nm carries no net")
        by_net.setdefault(net, []).append(box)
    return by_net


def drawn_conductors(cell, drawing):
    """Every conductor of a cell as (box, net, kind), the boxes of one net and kind disjoint."""
    conductors = []
    for layer in ("li1", "met1", "met2"):
        conductors += [(box, net, layer) for net, boxes in _by_net(cell, drawing, layer).items()
                       for box in regions.merge(boxes)]
    islands = drawing.shapes.get("diff", [])
    poly = _by_net(cell, drawing, "poly")

    # gates belong to the devices, so only the poly outside the diffusion is wiring
    for net, boxes in poly.items():
        conductors += [(common, net, "fet") for box in boxes for island in islands
                       if (common := regions.overlap(box, island))]
        conductors += [(box, net, "poly") for box in regions.merge(regions.cut(boxes, islands))]

    contacted = [(box, net) for box, net, kind in conductors if kind == "li1"]
    for piece in regions.cut(islands, [box for boxes in poly.values() for box in boxes]):
        nets = {net for box, net in contacted if regions.overlap(box, piece)}
        if len(nets) != 1:
            raise EstimateError(f"{cell}: the source or drain diffusion at ({piece[0]}, {piece[1]}) nm "
                                f"is contacted by {sorted(nets) or 'no net'}, not by exactly one")
        conductors.append((piece, nets.pop(), "diff"))
    conductors += [(box, net, "tap") for net, boxes in _by_net(cell, drawing, "tap").items() for box in boxes]
    return conductors


def diffusion_by_net(conductors):
    """Area (um2), perimeter and gate edge (um) of every net's source and drain diffusion, and the share
    of area and perimeter that Magic gives to dummies, as it halves a column between the gates beside it."""
    gates = [(box, net) for box, net, kind in conductors if kind == "fet"]
    found = {}
    for box, net, kind in conductors:
        if kind != "diff":
            continue
        edges = [(shared_edge(box, gate), gate_net) for gate, gate_net in gates]
        edges = [(length, gate_net) for length, gate_net in edges if length]
        # a dummy finger has its gate on the net of the diffusion beside it
        dummy = sum(1 for _, gate_net in edges if gate_net == net) / len(edges) if edges else 0.0
        area = (box[2] - box[0]) * (box[3] - box[1]) / 1e6
        perimeter = 2 * (box[2] - box[0] + box[3] - box[1]) / 1e3
        gate_edge = sum(length for length, _ in edges) / 1e3
        sums = found.get(net, (0.0,) * 5)
        found[net] = tuple(a + b for a, b in zip(sums, (area, perimeter, gate_edge, dummy * area, dummy * perimeter)))
    return found


def shared_edge(a, b):
    """Length in nm of the boundary that two abutting boxes share."""
    if a[0] == b[2] or a[2] == b[0]:
        return max(0, min(a[3], b[3]) - max(a[1], b[1]))
    if a[1] == b[3] or a[3] == b[1]:
        return max(0, min(a[2], b[2]) - max(a[0], b[0]))
    return 0

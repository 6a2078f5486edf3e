"""Operating point of the sized OTA at a corner, read from the tables, and the figures predicted from it."""

import math
from dataclasses import dataclass

from . import telescopic
from .lut.grid import VDS

BOLTZMANN = 1.380649e-23
PASSES = 6
# passes of the branch currents against the nodes; the mirrors move the nodes by well under 1 mV after two
CURRENT_PASSES = 3
LEAST_VDS = float(VDS[0])

# which floor each device that must stay saturated is held to
STACKED = {"m1": "floor_n", "m2": "floor_n", "m3": "floor_p", "m4": "floor_p"}
SATURATED = ("m5", "casp_sink", "casn_sink", "casn_source", "bref_sink", "bref_cascode")
# The cascodes' noise reaches the output divided by gm ro of the device under them, so M1 and M4
# carry all but a few percent of it.
NOISY = ("m1", "m4")


@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    nodes: dict        # V: tail, x, y, vcasn, vcasp, vbref, vcasnref
    vds: dict          # V across each part, magnitudes
    points: dict       # table Point of each part at its bias
    least_vds: dict    # V at which each checked part reaches its floor
    floors: dict
    amps: dict = None  # uA of each part, one side's for the stack, as the mirrors copy at their own VDS
    noise: dict = None  # drain noise of M1 and M4 at 1 MHz over 4kT gm, thermal and flicker


def _at(kit, part, corner, current_ua, vds, vsb):
    return kit.at(part.model, corner, part.density(current_ua), part.length_um, max(vds, LEAST_VDS), vsb)


def _source_follower(kit, part, corner, current_ua, vds, gate_to_bulk):
    return kit.on_source(part.model, corner, part.density(current_ua), part.length_um, max(vds, LEAST_VDS),
                         gate_to_bulk)


def _lower_stack(spec, kit, sized, corner, amps):
    parts, vicm, vocm = sized.parts, spec.choices["vicm"], spec.choices["vocm"]
    vds1, vds2 = 0.3, 0.3
    for _ in range(PASSES):
        m1 = _source_follower(kit, parts["m1"], corner, amps["m1"], vds1, vicm)
        tail = vicm - m1.vgs
        replica = kit.diode(parts["casn_diode"].model, corner, parts["casn_diode"].density(amps["casn_diode"]),
                            parts["casn_diode"].length_um, vsb=tail)
        vcasn = tail + replica.vgs
        m2 = _source_follower(kit, parts["m2"], corner, amps["m2"], vds2, vcasn)
        node_x = vcasn - m2.vgs
        vds1, vds2 = node_x - tail, vocm - node_x
    return {"tail": tail, "x": node_x, "vcasn": vcasn}, {"m1": vds1, "m2": vds2, "casn_diode": replica.vgs}


def _upper_stack(spec, kit, sized, corner, amps):
    parts, vdd, vocm = sized.parts, spec.vdd, spec.choices["vocm"]
    diode = kit.diode(parts["casp_diode"].model, corner, parts["casp_diode"].density(amps["casp_diode"]),
                      parts["casp_diode"].length_um)
    vcasp = vdd - diode.vgs
    vsd3 = 0.3
    for _ in range(PASSES):
        m3 = _source_follower(kit, parts["m3"], corner, amps["m3"], vsd3, vdd - vcasp)
        node_y = vdd - m3.vsb
        vsd3 = node_y - vocm
    vsd4 = vdd - node_y
    load = _at(kit, parts["bref_load"], corner, amps["bref_load"], vsd4, 0.0)
    vbref = vdd - load.vgs
    mirror = kit.diode(parts["casn_mirror"].model, corner, parts["casn_mirror"].density(amps["casn_mirror"]),
                       parts["casn_mirror"].length_um)
    return ({"y": node_y, "vcasp": vcasp, "vbref": vbref, "vcasnref": vdd - mirror.vgs},
            {"m3": vsd3, "m4": vsd4, "casp_diode": diode.vgs, "bref_load": vsd4, "bref_cascode": node_y - vbref,
             "casn_mirror": mirror.vgs})


def _copy(kit, part, corner, vgs, vds, nominal_ua):
    """uA that a mirror device carries at the reference's VGS and its own VDS."""
    bias = kit.at_gate(part.model, corner, vgs, part.length_um, max(vds, LEAST_VDS), 0.0,
                       start=part.density(nominal_ua))
    return part.current(bias.point.id_per_w_ua_um)


def mirrored(spec, kit, sized, corner, nodes):
    """Every branch current, each mirror read at the VDS that its node gives it.

    The reference diode sits at its VGS, while M5 sees only the tail node, so the tail carries
    a few percent less than the finger ratio says, and the sinks on vcasp and vbref carry more.
    casn_source copies casn_mirror at its own VSD and returns its current to the tail node.
    """
    parts, nominal = sized.parts, telescopic.branch_currents(sized.mirror)
    reference = parts["reference"]
    vgs = kit.diode(reference.model, corner, reference.density(nominal["reference"]), reference.length_um).vgs
    tail = _copy(kit, parts["m5"], corner, vgs, nodes["tail"], nominal["m5"])
    casp = _copy(kit, parts["casp_sink"], corner, vgs, nodes["vcasp"], nominal["casp_sink"])
    bref = _copy(kit, parts["bref_sink"], corner, vgs, nodes["vbref"], nominal["bref_sink"])
    sink = _copy(kit, parts["casn_sink"], corner, vgs, nodes["vcasnref"], nominal["casn_sink"])
    mirror = parts["casn_mirror"]
    vsg = kit.diode(mirror.model, corner, mirror.density(sink), mirror.length_um).vgs
    casn = _copy(kit, parts["casn_source"], corner, vsg, spec.vdd - nodes["vcasn"], nominal["casn_source"])
    side = (tail - casn) / 2
    return {**dict.fromkeys(("m1", "m2", "m3", "m4"), side), "m5": tail, "reference": nominal["reference"],
            "casp_sink": casp, "casp_diode": casp, "casn_sink": sink, "casn_mirror": sink,
            "casn_source": casn, "casn_diode": casn, "bref_sink": bref, "bref_load": bref, "bref_cascode": bref}


def supply_current_ua(amps):
    """The tail, which carries the vcasn branch too, the reference and the vcasp, vcasn mirror and vbref branches."""
    return amps["m5"] + amps["reference"] + amps["casp_sink"] + amps["casn_sink"] + amps["bref_sink"]


def _nodes(spec, kit, sized, corner):
    amps = telescopic.branch_currents(sized.mirror)
    for _ in range(CURRENT_PASSES):
        lower_nodes, lower_vds = _lower_stack(spec, kit, sized, corner, amps)
        upper_nodes, upper_vds = _upper_stack(spec, kit, sized, corner, amps)
        nodes = {**lower_nodes, **upper_nodes}
        amps = mirrored(spec, kit, sized, corner, nodes)
    return amps, lower_nodes, lower_vds, upper_nodes, upper_vds


def solve(spec, kit, sized, corner_name, floors):
    corner = spec.corners[corner_name]
    amps, lower_nodes, lower_vds, upper_nodes, upper_vds = _nodes(spec, kit, sized, corner)
    nodes = {**lower_nodes, **upper_nodes}
    vds = {**lower_vds, **upper_vds, "m5": nodes["tail"], "casp_sink": nodes["vcasp"],
           "casn_source": spec.vdd - nodes["vcasn"], "bref_sink": nodes["vbref"], "casn_sink": nodes["vcasnref"]}
    vsb = {"m1": nodes["tail"], "m2": nodes["x"], "m3": vds["m4"], "casn_diode": nodes["tail"],
           "bref_cascode": vds["m4"]}
    points = {name: _at(kit, part, corner, amps[name], vds[name], vsb.get(name, 0.0)).point
              for name, part in sized.parts.items() if name != "reference"}
    limits = {**{name: floors[key] for name, key in STACKED.items()},
              **{name: spec.choices["tail_gm_ro"] for name in SATURATED}}
    least = {name: kit.min_vds(sized.parts[name].model, corner, sized.parts[name].density(amps[name]),
                               sized.parts[name].length_um, vsb.get(name, 0.0), floor,
                               "targets.dc_gain_db" if name in STACKED else "choices.tail_gm_ro")
             for name, floor in limits.items()}
    noise = {name: _noise_factor(kit, sized.parts[name], corner, points[name], vds[name]) for name in NOISY}
    return OperatingPoint(corner_name, nodes, vds, points, least, limits, amps, noise)


def _noise_factor(kit, part, corner, point, vds):
    found = kit.noise(part.model, corner, point.gm_id, part.length_um, max(vds, LEAST_VDS))
    return found.gamma + found.flicker_1mhz


# figures

def _gm(point, current_ua):
    return point.gm_id * current_ua * 1e-6


def gain_db(op, amps):
    """gm1 times the NMOS and PMOS cascode resistances in parallel, with body effect in the cascodes."""
    p = op.points
    gm = {name: _gm(p[name], amps[name]) for name in ("m1", "m2", "m3", "m4")}
    ro = {name: p[name].gm_ro / gm[name] for name in gm}
    lower = ro["m1"] + ro["m2"] + gm["m2"] * (1 + p["m2"].gmb_gm) * ro["m2"] * ro["m1"]
    upper = ro["m3"] + ro["m4"] + gm["m3"] * (1 + p["m3"].gmb_gm) * ro["m3"] * ro["m4"]
    return 20 * math.log10(gm["m1"] * lower * upper / (lower + upper))


def output_capacitance_ff(spec, sized, op, layout):
    drains = [(sized.parts[name], op.points[name]) for name in ("m2", "m3")]
    return telescopic.output_load(spec, drains, layout["out"]).total_ff


def input_gate_ff(spec, sized, op):
    """The other input's gate, which a feedback factor of 1 puts on each output, at the balanced bias."""
    if not spec.parasitics:
        return 0.0
    return sized.parts["m1"].w_um * op.points["m1"].cgg_per_w_ff_um


def phase_margin_deg(sized, op, amps, c_loop_ff, layout):
    """Unity feedback crossing against the pole at the NMOS cascode's source x.

    c_loop_ff is the output's capacitance with the other input's gate. The PMOS cascode's node y is
    no pole of the loop: it only shunts the load's output resistance, and at the crossing the
    output capacitance is a far lower impedance than what is left of that resistance.
    """
    p, w = op.points, {name: part.w_um for name, part in sized.parts.items()}
    loop = telescopic.gbw_of(_gm(p["m1"], amps["m1"]), c_loop_ff * 1e-15)
    c_x = w["m2"] * p["m2"].cgs_per_w_ff_um + w["m1"] * p["m1"].cdd_per_w_ff_um + layout["x"]
    pole_x = _gm(p["m2"], amps["m2"]) * (1 + p["m2"].gmb_gm) / (2 * math.pi * c_x * 1e-15)
    return 90 - math.degrees(math.atan(loop / pole_x)), pole_x


def noise_nv(op, amps, temperature_c):
    """Drain noise of M1 and M4 of both sides at 1 MHz, referred to the differential input.

    Each device gives 4kT gm times its factor from the kit's own .noise runs, thermal and flicker.
    """
    gm1, gm4 = _gm(op.points["m1"], amps["m1"]), _gm(op.points["m4"], amps["m4"])
    kelvin = temperature_c + 273.15
    density = 2 * 4 * BOLTZMANN * kelvin * (op.noise["m1"] * gm1 + op.noise["m4"] * gm4) / gm1 ** 2
    return math.sqrt(density) * 1e9


def offset_sigma_mv(sized, op, pelgrom, amps):
    """Pair and load mismatch, each as Avt / sqrt(W L) of a pair, the load's referred by gm4 / gm1."""
    m1, m4 = sized.parts["m1"], sized.parts["m4"]
    pair = pelgrom[m1.model]["avt_mv_um"] / math.sqrt(m1.w_um * m1.length_um)
    load = pelgrom[m4.model]["avt_mv_um"] / math.sqrt(m4.w_um * m4.length_um)
    ratio = _gm(op.points["m4"], amps["m4"]) / _gm(op.points["m1"], amps["m1"])
    return math.hypot(pair, ratio * load)


def swing_vpp(spec, op):
    """4 times the nearer end of the output's range to vocm, where M2 or M3 reaches its floor."""
    lowest = op.nodes["x"] + op.least_vds["m2"]
    highest = op.nodes["y"] - op.least_vds["m3"]
    vocm = spec.choices["vocm"]
    return 4 * min(vocm - lowest, highest - vocm)


def figures(spec, sized, op, pelgrom, layout, area_um2):
    amps = op.amps
    c_out = output_capacitance_ff(spec, sized, op, layout)
    c_loop = c_out + input_gate_ff(spec, sized, op)
    gm1 = _gm(op.points["m1"], amps["m1"])
    margin, pole_x = phase_margin_deg(sized, op, amps, c_loop, layout)
    temperature = spec.corners[op.corner][1]
    return {
        "gm1_ms": gm1 * 1e3,
        "c_total_ff": c_out,
        "c_slew_ff": c_loop,
        "gbw_mhz": telescopic.gbw_of(gm1, c_out * 1e-15) / 1e6,
        "slew_rate_vus": 2 * amps["m1"] * 1e-6 / (c_loop * 1e-15) / 1e6,
        "dc_gain_db": gain_db(op, amps),
        "phase_margin_deg": margin,
        "pole_x_mhz": pole_x / 1e6,
        "offset_sigma_mv": offset_sigma_mv(sized, op, pelgrom, amps),
        "supply_current_ua": supply_current_ua(amps),
        "swing_vpp": swing_vpp(spec, op),
        "input_noise_nv": noise_nv(op, amps, temperature),
        "area_um2": area_um2,
    }


def margins(op):
    """VDS above the least that keeps each checked part at its floor, in V."""
    return {name: op.vds[name] - least for name, least in op.least_vds.items()}

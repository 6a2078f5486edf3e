"""Operating point of the sized OTA at a corner, read from the tables, and the figures predicted from it."""

import math
from dataclasses import dataclass

from . import telescopic
from .lut.grid import VDS

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
PASSES = 6
LEAST_VDS = float(VDS[0])

# which floor each device that must stay saturated is held to
STACKED = {"m1": "floor_n", "m2": "floor_n", "m3": "floor_p", "m4": "floor_p"}
SATURATED = ("m5", "casp_sink", "casn_source", "bref_sink", "bref_cascode")


@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    nodes: dict        # V: tail, x, y, vcasn, vcasp, vbref
    vds: dict          # V across each part, magnitudes
    points: dict       # table Point of each part at its bias
    least_vds: dict    # V at which each checked part reaches its floor
    floors: dict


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
    return ({"y": node_y, "vcasp": vcasp, "vbref": vbref},
            {"m3": vsd3, "m4": vsd4, "casp_diode": diode.vgs, "bref_load": vsd4, "bref_cascode": node_y - vbref})


def solve(spec, kit, sized, corner_name, floors):
    corner = spec.corners[corner_name]
    amps = telescopic.branch_currents(sized.mirror)
    lower_nodes, lower_vds = _lower_stack(spec, kit, sized, corner, amps)
    upper_nodes, upper_vds = _upper_stack(spec, kit, sized, corner, amps)
    nodes = {**lower_nodes, **upper_nodes}
    vds = {**lower_vds, **upper_vds, "m5": nodes["tail"], "casp_sink": nodes["vcasp"],
           "casn_source": spec.vdd - nodes["vcasn"], "bref_sink": nodes["vbref"]}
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
    return OperatingPoint(corner_name, nodes, vds, points, least, limits)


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


def phase_margin_deg(sized, op, amps, c_out_ff, layout):
    """Unity feedback: the output also carries the other input's gate, and the cascode nodes give two poles."""
    p, w = op.points, {name: part.w_um for name, part in sized.parts.items()}
    gm1 = _gm(p["m1"], amps["m1"])
    loop = telescopic.gbw_of(gm1, (c_out_ff + w["m1"] * p["m1"].cgg_per_w_ff_um) * 1e-15)
    c_x = w["m2"] * p["m2"].cgs_per_w_ff_um + w["m1"] * p["m1"].cdd_per_w_ff_um + layout["x"]
    c_y = w["m3"] * p["m3"].cgs_per_w_ff_um + w["m4"] * p["m4"].cdd_per_w_ff_um + layout["y"]
    pole_x = _gm(p["m2"], amps["m2"]) * (1 + p["m2"].gmb_gm) / (2 * math.pi * c_x * 1e-15)
    pole_y = _gm(p["m3"], amps["m3"]) * (1 + p["m3"].gmb_gm) / (2 * math.pi * c_y * 1e-15)
    return 90 - math.degrees(math.atan(loop / pole_x) + math.atan(loop / pole_y)), pole_x, pole_y


def noise_nv(op, amps, temperature_c):
    """Thermal noise of both sides referred to the differential input, long-channel gamma, no flicker.

    White, so the same at 1 MHz as anywhere below the poles.
    """
    gm1, gm4 = _gm(op.points["m1"], amps["m1"]), _gm(op.points["m4"], amps["m4"])
    kelvin = temperature_c + 273.15
    density = 2 * 4 * BOLTZMANN * kelvin * GAMMA / gm1 * (1 + gm4 / gm1)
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
    amps = telescopic.branch_currents(sized.mirror)
    c_out = output_capacitance_ff(spec, sized, op, layout)
    gm1 = _gm(op.points["m1"], amps["m1"])
    margin, pole_x, pole_y = phase_margin_deg(sized, op, amps, c_out, layout)
    temperature = spec.corners[op.corner][1]
    return {
        "gm1_ms": gm1 * 1e3,
        "c_total_ff": c_out,
        "gbw_mhz": telescopic.gbw_of(gm1, c_out * 1e-15) / 1e6,
        "slew_rate_vus": sized.currents.tail_a / (c_out * 1e-15) / 1e6,
        "dc_gain_db": gain_db(op, amps),
        "phase_margin_deg": margin,
        "pole_x_mhz": pole_x / 1e6,
        "pole_y_mhz": pole_y / 1e6,
        "offset_sigma_mv": offset_sigma_mv(sized, op, pelgrom, amps),
        "supply_current_ua": telescopic.supply_current_ua(sized.mirror),
        "swing_vpp": swing_vpp(spec, op),
        "input_noise_nv": noise_nv(op, amps, temperature),
        "area_um2": area_um2,
    }


def margins(op):
    """VDS above the least that keeps each checked part at its floor, in V."""
    return {name: op.vds[name] - least for name, least in op.least_vds.items()}

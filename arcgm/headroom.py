"""Headroom budget of the telescopic stack, and its verdict."""

import math
from dataclasses import dataclass

from . import telescopic
from .lut.grid import WIDTH_UM

ADVICE = "the stack does not fit; use a folded cascode"

# VDS at which the typical densities are read
NOMINAL_VDS = 0.3

# spec fields that set the gm/gds floors
GAIN_FIELD = "targets.dc_gain_db"
TAIL_FIELD = "choices.tail_gm_ro"


@dataclass(frozen=True)
class Term:
    name: str
    corner: str
    have: float
    need: float
    unit: str
    binding: bool
    note: str

    @property
    def margin(self):
        return self.have - self.need

    @property
    def holds(self):
        return self.margin >= 0


@dataclass(frozen=True)
class Verdict:
    terms: tuple
    design: dict        # VDS1 and VSD4 that the biases aim at, the gain floors and the bias diodes

    @property
    def fits(self):
        return all(term.holds for term in self.terms if term.binding)

    @property
    def failures(self):
        return [term for term in self.terms if term.binding and not term.holds]

    @property
    def failing(self):
        """The first binding term that fails, in the order that the budget takes them."""
        return next(iter(self.failures), None)

    @property
    def word(self):
        return "fits" if self.fits else "does_not_fit"

    def term(self, name):
        return next(term for term in self.terms if term.name == name)


def gain_floors(spec, gm_id1, gm_id4):
    """Least gm/gds of each stacked device: each half of the output resistance carries twice the gain target.

    The NMOS half gives (gm1 ro1)(gm2 ro2) and the PMOS half (gm1 / gm4)(gm4 ro4)(gm3 ro3).
    """
    twice = 2 * 10 ** (spec.targets["dc_gain_db"] / 20)
    return math.sqrt(twice), math.sqrt(twice * gm_id4 / gm_id1)


def densities(spec, kit):
    """Drain-current density of every role at typical, in uA/um."""
    typical, roles = spec.typical, spec.roles
    gm_id1 = telescopic.input_gm_id(spec, kit)
    tail_guess = max(spec.choices["vicm"] - 0.6, 0.0)
    found = {
        "m1": kit.density(roles["m1"].model, typical, gm_id1, roles["m1"].length_um, NOMINAL_VDS, tail_guess),
        "m2": kit.density(roles["m2"].model, typical, roles["m2"].gm_id, roles["m2"].length_um,
                          NOMINAL_VDS, tail_guess + NOMINAL_VDS),
        "m3": kit.density(roles["m3"].model, typical, roles["m3"].gm_id, roles["m3"].length_um,
                          NOMINAL_VDS, NOMINAL_VDS),
        "m4": kit.density(roles["m4"].model, typical, roles["m4"].gm_id, roles["m4"].length_um, NOMINAL_VDS, 0.0),
    }
    # the tail and the bias sinks carry the unit current in each finger
    found["m5"] = spec.choices["bias_current_ua"] / WIDTH_UM
    return found


def budget(spec, kit, density=None):
    """The verdict, from the classic terms at typical and the worst corner of each table term."""
    density = density or densities(spec, kit)
    gm_id1 = telescopic.input_gm_id(spec, kit)
    floor_n, floor_p = gain_floors(spec, gm_id1, spec.roles["m4"].gm_id)
    design = _design(spec, kit, density, floor_n, floor_p)
    corners = {name: _corner(spec, kit, density, corner, design) for name, corner in spec.corners.items()}
    terms = _classic(spec, kit, density) + _worst(spec, corners)
    return Verdict(tuple(terms), design)


def _design(spec, kit, density, floor_n, floor_p):
    """VDS1 and VSD4 that the cascode biases aim at (the worst corner's least plus a margin), and the bias diodes."""
    roles, choices = spec.roles, spec.choices
    least_vds1, least_vsd4 = [], []
    for corner in spec.corners.values():
        m1 = kit.on_source(roles["m1"].model, corner, density["m1"], roles["m1"].length_um,
                           NOMINAL_VDS, choices["vicm"])
        least_vds1.append(kit.min_vds(roles["m1"].model, corner, density["m1"], roles["m1"].length_um,
                                      m1.vsb, floor_n, GAIN_FIELD))
        least_vsd4.append(kit.min_vds(roles["m4"].model, corner, density["m4"], roles["m4"].length_um, 0.0, floor_p,
                                      GAIN_FIELD))
    vds1 = max(least_vds1) + choices["saturation_margin_v"]
    vsd4 = max(least_vsd4) + choices["saturation_margin_v"]

    casp, casn = telescopic.bias_diodes(spec, kit, density, vds1, vsd4, choices["bias_current_ua"])
    return {"vds1": vds1, "vsd4": vsd4, "floor_n": floor_n, "floor_p": floor_p, "casp": casp, "casn": casn}


def _lower(spec, kit, density, corner, design):
    """The tail node, and VDS1 as the replica on the tail node sets it."""
    roles, vicm, unit = spec.roles, spec.choices["vicm"], spec.choices["bias_current_ua"]
    m1 = kit.on_source(roles["m1"].model, corner, density["m1"], roles["m1"].length_um, design["vds1"], vicm)
    tail = vicm - m1.vgs
    source = max(tail, 0.0)
    replica = kit.diode(design["casn"].model, corner, design["casn"].density(unit), design["casn"].length_um, source)
    vcasn = source + replica.vgs
    m2 = kit.on_source(roles["m2"].model, corner, density["m2"], roles["m2"].length_um, NOMINAL_VDS, vcasn)
    node_x = vcasn - m2.vgs
    return {
        "vgs1": m1.vgs, "tail": tail, "x": node_x, "vds1": node_x - source,
        "least_vds1": kit.min_vds(roles["m1"].model, corner, density["m1"], roles["m1"].length_um,
                                  source, design["floor_n"], GAIN_FIELD),
        "vds2": kit.min_vds(roles["m2"].model, corner, density["m2"], roles["m2"].length_um,
                            max(node_x, 0.0), design["floor_n"], GAIN_FIELD),
        "vds5": kit.min_vds(roles["m5"].model, corner, density["m5"], roles["m5"].length_um, 0.0,
                            spec.choices["tail_gm_ro"], TAIL_FIELD),
    }


def _upper(spec, kit, density, corner, design):
    """vcasp from its diode, and VSD4 as M3's source settles under it."""
    roles, vdd, unit = spec.roles, spec.vdd, spec.choices["bias_current_ua"]
    diode = kit.diode(design["casp"].model, corner, design["casp"].density(unit), design["casp"].length_um)
    vcasp = vdd - diode.vgs
    m3 = kit.on_source(roles["m3"].model, corner, density["m3"], roles["m3"].length_um, NOMINAL_VDS, vdd - vcasp)
    vsd4 = m3.vsb
    return {
        "vcasp": vcasp, "vsg3": m3.vgs, "vsd4": vsd4,
        "least_vsd4": kit.min_vds(roles["m4"].model, corner, density["m4"], roles["m4"].length_um,
                                  0.0, design["floor_p"], GAIN_FIELD),
        "vsd3": kit.min_vds(roles["m3"].model, corner, density["m3"], roles["m3"].length_um, vsd4, design["floor_p"],
                            GAIN_FIELD),
        # the vcasp sink is a tail-sized finger at the unit current
        "sink": kit.min_vds(roles["m5"].model, corner, density["m5"], roles["m5"].length_um, 0.0,
                            spec.choices["tail_gm_ro"], TAIL_FIELD),
    }


def _corner(spec, kit, density, corner, design):
    return {**_lower(spec, kit, density, corner, design), **_upper(spec, kit, density, corner, design)}


def _classic(spec, kit, density):
    """VDD - 5 Vov and Vth1 + Vov1 + Vov5 at typical, with Vov = 2 / (gm/ID), which holds in weak inversion too."""
    typical, roles = spec.typical, spec.roles
    points = {name: kit.at(roles[name].model, typical, density[name], roles[name].length_um, NOMINAL_VDS,
                           0.0).point for name in roles}
    overdrive = {name: 2 / point.gm_id for name, point in points.items()}
    swing = 2 * (spec.vdd - sum(overdrive.values()))
    vovs = ", ".join(f"{name} {value * 1000:.0f}" for name, value in overdrive.items())
    icmr = points["m1"].vth + overdrive["m1"] + overdrive["m5"]
    return [
        Term("classic swing", "typical", swing, 0.0, "Vpp", True,
             f"2 (VDD - sum of Vov) must leave the outputs some range, Vov {vovs} mV; "
             f"the swing target {spec.targets['swing_vpp']:g} Vpp is a stretch row, held by the swing term"),
        Term("classic ICMR", "typical", spec.choices["vicm"], icmr, "V", True,
             f"vicm against Vth1 {points['m1'].vth:.3f} + Vov1 + Vov5"),
    ]


def _worst_of(name, corners, have, need, unit, binding, note):
    terms = [Term(name, corner, have(values), need(values), unit, binding, note(values))
             for corner, values in corners.items()]
    return min(terms, key=lambda term: term.margin)


def _swing(spec, c):
    below = spec.choices["vocm"] - (c["x"] + c["vds2"])
    above = spec.vdd - c["vsd4"] - c["vsd3"] - spec.choices["vocm"]
    return 4 * min(below, above)


def _worst(spec, corners):
    vicm, vocm, vdd = spec.choices["vicm"], spec.choices["vocm"], spec.vdd
    return [
        _worst_of("vicm", corners, lambda c: vicm, lambda c: c["vds5"] + c["vgs1"], "V", True,
                  lambda c: f"VDS5 {c['vds5']:.3f} + VGS1 {c['vgs1']:.3f}"),
        _worst_of("VDS1", corners, lambda c: c["vds1"], lambda c: c["least_vds1"], "V", True,
                  lambda c: "as the vcasn replica on the tail node sets it"),
        _worst_of("stack low", corners, lambda c: vocm - c["tail"], lambda c: c["vds1"] + c["vds2"], "V", True,
                  lambda c: f"vocm - tail node {c['tail']:.3f}, against VDS1 {c['vds1']:.3f} + VDS2 {c['vds2']:.3f}"),
        _worst_of("VSD4", corners, lambda c: c["vsd4"], lambda c: c["least_vsd4"], "V", True,
                  lambda c: "as M3's source settles under vcasp"),
        _worst_of("stack high", corners, lambda c: vdd - vocm, lambda c: c["vsd4"] + c["vsd3"], "V", True,
                  lambda c: f"VSD4 {c['vsd4']:.3f} + VSD3 {c['vsd3']:.3f}"),
        _worst_of("vcasp", corners, lambda c: c["vcasp"], lambda c: c["sink"], "V", True,
                  lambda c: f"VDD - VSG of the vcasp diode, against the sink's VDS"),
        _worst_of("swing", corners, lambda c: _swing(spec, c), lambda c: spec.targets["swing_vpp"], "Vpp", False,
                  lambda c: "4 times the nearer of the stack's ends to vocm, stretch"),
    ]


def failure_lines(verdict):
    """Each failing binding term with its numbers."""
    return [f"{term.name} at {term.corner}: has {term.have:.3f} {term.unit}, needs {term.need:.3f} {term.unit}"
            for term in verdict.failures]


def table(verdict):
    """The verdict as printed by arcgm size."""
    rows = [("term", "corner", "have", "need", "margin", "unit", "")]
    for term in verdict.terms:
        state = "ok" if term.holds else ("FAILS" if term.binding else "short (stretch)")
        rows.append((term.name, term.corner, f"{term.have:.3f}", f"{term.need:.3f}", f"{term.margin:+.3f}",
                     term.unit, state))
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [f"  {term.name}: {term.note}" for term in verdict.terms]
    lines.append(f"verdict: {verdict.word}")
    lines += [f"  {line}" for line in failure_lines(verdict)]
    if not verdict.fits:
        lines.append(f"  {ADVICE}")
    return "\n".join(lines)

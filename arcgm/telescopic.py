"""Sizing steps of the telescopic cascode OTA: tail current, gm1, W/L from gm/ID, and the bias devices."""

import math
from dataclasses import dataclass, replace

from .layout.roles import ROLES, UNIT_FINGER_WIDTH
from .sizing import MIM_WIDTH_BIAS, unit_capacitance_ff
from .lut.grid import LENGTHS_UM, WIDTH_UM, LutError
from .spec import GM_ID

# C_total settles to 0.1 percent within five passes, because the device share is a few percent
PASSES = 8
BIAS_FINGERS = range(1, 13)
SERIES_FINGERS = range(1, 9)
DIODE_TOLERANCE = 0.01     # V
# least VDS at which the cascodes' VGS targets are read, where vocm leaves less
STACK_VDS = 0.3


class SizingStepError(ValueError):
    pass


# the GBW equation, used both ways

def gm_for_gbw(gbw_hz, capacitance_f):
    return 2 * math.pi * gbw_hz * capacitance_f


def gbw_of(gm_s, capacitance_f):
    return gm_s / (2 * math.pi * capacitance_f)


def tail_for_slew(slew_v_per_s, capacitance_f):
    """Tail current for a slew rate of the differential output, which moves at I_T / C."""
    return slew_v_per_s * capacitance_f


# least VDS and the tail node's guess at which the input gate's share is read
GATE_VDS = 0.3
GATE_BISECTIONS = 40


def gate_share(spec, kit, gm_id):
    """The input gate over the slewing capacitance, Cg / (C + Cg), for M1 at a gm/ID at typical.

    The slew rate is taken with a feedback factor of 1, so each output carries the other input's
    gate as well. That gate grows with the tail current, as I_T / 2 / density * cgg per um, and the
    share comes out free of C: share = cgg / density * SR * (1 + slew_margin) / 2.
    """
    role = spec.roles["m1"]
    point = kit.table(role.model, spec.typical).lookup(gm_id, role.length_um, GATE_VDS,
                                                        max(spec.choices["vicm"] - 0.6, 0.0))
    slew = spec.targets["slew_rate_vus"] * 1e6 * (1 + spec.choices["slew_margin"])
    return point.cgg_per_w_ff_um / point.id_per_w_ua_um * 1e-9 * slew / 2


def _with_gate(spec, kit, gm_id):
    """gm/ID of M1 once the tail also slews the input gate, where gm_id (1 - share) meets itself."""
    low, high = GM_ID[0], gm_id
    for _ in range(GATE_BISECTIONS):
        middle = (low + high) / 2
        if middle < gm_id * (1 - gate_share(spec, kit, middle)):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def input_gm_id(spec, kit=None):
    """gm/ID of the input pair, 2 gm1 / I_T, in which C_total cancels; it must lie in the spec's gm/ID range.

    With parasitics and the tables, the tail also slews the other input's gate.
    """
    gm_id = currents(spec, spec.cl_f).gm_id1
    low, high = GM_ID
    if kit is not None and spec.parasitics and low <= gm_id <= high:
        gm_id = _with_gate(spec, kit, gm_id)
    if not low <= gm_id <= high:
        raise SizingStepError(f"targets.gbw_mhz, targets.slew_rate_vus, choices.gbw_margin and choices.slew_margin "
                              f"give the input pair a gm/ID of {gm_id:.3g} /V, outside {low:g} to {high:g}")
    return gm_id


@dataclass(frozen=True)
class Currents:
    c_total_f: float
    tail_min_a: float      # SR * C_slew
    tail_a: float          # with the slew margin
    gm1_s: float           # at typical, for gbw_margin times the GBW target
    c_slew_f: float = None  # C_total and the other input's gate

    @property
    def side_a(self):
        return self.tail_a / 2

    @property
    def gm_id1(self):
        return self.gm1_s / self.side_a


def currents(spec, c_total_f, c_slew_f=None):
    """c_slew_f: what each output carries in the slewing loop, C_total and the other input's gate."""
    slew = spec.targets["slew_rate_vus"] * 1e6
    c_slew_f = c_total_f if c_slew_f is None else c_slew_f
    tail_min = tail_for_slew(slew, c_slew_f)
    gm1 = gm_for_gbw(spec.targets["gbw_mhz"] * 1e6 * spec.choices["gbw_margin"], c_total_f)
    return Currents(c_total_f, tail_min, (1 + spec.choices["slew_margin"]) * tail_min, gm1, c_slew_f)


# finger counts

# An odd half of the cascode rows' ABBA slots would end each row on a drain, so the dummies and the
# outer columns would sit on the output. A multiple of 4 ends the rows on x and y.
CASCODE_MULTIPLE = {"m2": 4, "m3": 4}
REPLICA_STEPS = 4
BIAS_SPREAD = 0.25


def fingers_for(name, current_ua, density):
    """Whole fingers of the unit width, rounded up so that the device runs at the density or below it.

    Rounding up keeps gm/ID at or above the choice, so gm1 never falls short of the GBW equation.
    """
    multiple = CASCODE_MULTIPLE.get(name) or (ROLES[name].multiple if name in ROLES else 1)
    exact = current_ua / (density * WIDTH_UM)
    return multiple * max(1, math.ceil(exact / multiple - 1e-9))


@dataclass(frozen=True)
class Part:
    model: str
    length_um: float
    fingers: int
    series: bool = False   # fingers in series on one gate, one finger wide

    @property
    def w_um(self):
        return self.fingers * UNIT_FINGER_WIDTH / 1000

    def density(self, current_ua):
        """uA/um; a series stack is read as one finger of the table length at n times the density."""
        if self.series:
            return current_ua * self.fingers / WIDTH_UM
        return current_ua / (self.fingers * WIDTH_UM)

    def current(self, density):
        """uA at a density, the inverse of density()."""
        if self.series:
            return density * WIDTH_UM / self.fingers
        return density * self.fingers * WIDTH_UM


def stack(spec, density, tail_ua):
    """M1 to M4 of one side, each at the current of one side."""
    side = tail_ua / 2
    return {name: Part(spec.roles[name].model, spec.roles[name].length_um, fingers_for(name, side, density[name]))
            for name in ("m1", "m2", "m3", "m4")}


@dataclass(frozen=True)
class Mirror:
    """Unit current of the NMOS mirrors and the scale of the load replica."""

    unit_ua: float         # each tail-sized finger, and the reference
    replica_scale: int     # the load replica is the load over this
    sink_fingers: int      # of the load replica's sink

    @property
    def tail_fingers(self):
        # both sides, and the unit current of the vcasn replica on the tail node
        return 2 * self.replica_scale * self.sink_fingers + 1


def mirror(spec, parts, tail_ua):
    scale = math.gcd(parts["m3"].fingers, parts["m4"].fingers)
    sink = max(1, round(tail_ua / (2 * scale * spec.choices["bias_current_ua"])))
    return Mirror(tail_ua / (2 * scale * sink), scale, sink)


def fit_replica(spec, parts, tail_ua):
    """M3 and M4 with a few fingers added where that makes the bias branches draw less.

    The load replica is the load over the greatest common divisor of the two finger counts, so counts
    with a small divisor give a replica branch of many unit currents. Among a few added fingers on
    each, we take the counts with the least bias current, then the fewest added fingers, keeping the
    unit current no lower than BIAS_SPREAD under the choice.
    """
    least_unit = (1 - BIAS_SPREAD) * spec.choices["bias_current_ua"]
    best = None
    for extra_m3 in range(0, 4 * REPLICA_STEPS, 4):
        for extra_m4 in range(0, 2 * REPLICA_STEPS, 2):
            trial = dict(parts, m3=replace(parts["m3"], fingers=parts["m3"].fingers + extra_m3),
                         m4=replace(parts["m4"], fingers=parts["m4"].fingers + extra_m4))
            found = mirror(spec, trial, tail_ua)
            if found.unit_ua < least_unit:
                continue
            drawn = supply_current_ua(found) - tail_ua
            candidate = (round(drawn, 3), extra_m3 + extra_m4, extra_m3, trial)
            best = min(best, candidate, key=lambda item: item[:3]) if best else candidate
    return best[3] if best else parts


def diodes(kit, model, corner, current_ua, vsb=0.0):
    """(VGS, length, fingers) of every table length and finger count that the tables can bias at the current."""
    found = []
    for length in LENGTHS_UM:
        for fingers in BIAS_FINGERS:
            try:
                vgs = kit.diode(model, corner, current_ua / (fingers * WIDTH_UM), length, vsb).vgs
            except LutError:
                continue
            found.append((vgs, length, fingers))
    return found


def nearest_diode(kit, model, corner, current_ua, target_vgs, vsb=0.0):
    """Table length and finger count whose diode VGS at the current is nearest the target."""
    found = diodes(kit, model, corner, current_ua, vsb)
    if not found:
        raise SizingStepError(f"no {model} diode at {current_ua:.2f} uA falls in the tables")
    vgs, length, fingers = min(found, key=lambda item: (abs(item[0] - target_vgs), item[1], item[2]))
    return Part(model, length, fingers), vgs


# CMFB capacitors

# sw_mm_cmim of the kit's models_global.spice: each cap_mim_m3_1 draws a relative sigma of this over
# sqrt(wc lc), with wc and lc the drawn sides plus the width bias
MIM_MISMATCH_UM = 4.7e-3
# e between the two halves that the CMFB tolerates (doc/cmfb_caps.rst, What the CMFB tolerates)
CMFB_TOLERANCE = 0.008


def cmfb_mismatch(spec):
    """Three sigma of e between the two halves of Cc and of Cs, from the kit's random mismatch alone."""
    side = spec.capacitors["unit"] + MIM_WIDTH_BIAS
    unit_sigma = MIM_MISMATCH_UM / side
    unit_ff = unit_capacitance_ff(round(spec.capacitors["unit"] * 1000))
    return {key: 3 * math.sqrt(2 / max(round(spec.capacitors[key] / unit_ff), 1)) * unit_sigma
            for key in ("cc", "cs")}


def check_cmfb(spec):
    for key, three_sigma in cmfb_mismatch(spec).items():
        if three_sigma > CMFB_TOLERANCE:
            raise SizingStepError(
                f"capacitors: three sigma of {key}'s mismatch between the halves is {three_sigma:.2%} "
                f"with {spec.capacitors['unit']:g} um units, over the {CMFB_TOLERANCE:.1%} that the CMFB tolerates")


# C_total on each output

@dataclass(frozen=True)
class Load:
    cl_ff: float
    cmfb_ff: float         # Cc and, in phase 2, Cs
    devices_ff: float      # drains of M2 and M3 from the tables
    layout_ff: float       # junctions and wiring from the generator's estimate

    @property
    def total_ff(self):
        return self.cl_ff + self.cmfb_ff + self.devices_ff + self.layout_ff


def output_load(spec, drains, layout_ff):
    """drains: (Part, Point) of M2 and M3 at their bias."""
    if not spec.parasitics:
        return Load(spec.cl_f * 1e15, 0.0, 0.0, 0.0)
    devices = sum(part.w_um * point.cdd_per_w_ff_um for part, point in drains)
    cmfb = spec.capacitors["cc"] + spec.capacitors["cs"]
    return Load(spec.cl_f * 1e15, cmfb, devices, layout_ff)


@dataclass(frozen=True)
class Sized:
    currents: Currents
    load: Load
    parts: dict            # every device by its name in the sizing file
    mirror: Mirror


def first_load(spec):
    cmfb = spec.capacitors["cc"] + spec.capacitors["cs"] if spec.parasitics else 0.0
    return spec.cl_f + cmfb * 1e-15


def check_gate_area(spec, parts, density):
    """Stop before the drawing when the gates of both sides of M1 to M4 alone exceed the area target.

    The junction estimate draws every finger and compares each diffusion with every gate, so its time
    grows with the square of the count (1.5 s a pass at 240 fingers of M2).
    """
    gates = {name: 2 * part.w_um * part.length_um for name, part in parts.items()}
    total, target = sum(gates.values()), spec.targets["area_um2"]
    if total > target:
        name = max(gates, key=gates.get)
        raise SizingStepError(
            f"the gates of M1 to M4 take {total:.0f} um2 for both sides, more than targets.area_um2 = {target:g}; "
            f"the largest is {name} with {parts[name].fingers} fingers at {density[name]:.3g} uA/um")


def size_stack(spec, kit, density, estimate):
    """I_T, gm1 and M1 to M4 with the replica's added fingers, with C_total taken again from each pass's sizes.

    estimate(parts) gives the generator's junction and wiring capacitance on an output in fF.
    """
    typical, capacitance, gate = spec.typical, first_load(spec), 0.0
    for _ in range(PASSES):
        flow = currents(spec, capacitance, capacitance + gate)
        parts = fit_replica(spec, stack(spec, density, flow.tail_a * 1e6), flow.tail_a * 1e6)
        check_gate_area(spec, parts, density)
        points = {name: kit.at(part.model, typical, part.density(flow.side_a * 1e6), part.length_um, 0.3, 0.3).point
                  for name, part in parts.items() if name in ("m1", "m2", "m3")}
        load = output_load(spec, [(parts[name], points[name]) for name in ("m2", "m3")],
                           estimate(parts) if spec.parasitics else 0.0)
        capacitance = load.total_ff * 1e-15
        if spec.parasitics:
            gate = parts["m1"].w_um * points["m1"].cgg_per_w_ff_um * 1e-15
    return flow, load, parts


# bias devices

BIAS_MODELS = {"n": "nfet_01v8", "p": "pfet_01v8"}
# a short gate keeps casn_source's VDSAT low, under vdd - vcasn at every corner
CASN_MIRROR_LENGTH = 0.5


def casn_replica(kit, corner, unit_ua, target_vgs, tail):
    """An nfet_01v8 diode on the tail node at the unit current, with VGS near the target of about Vth + 2 Vov.

    A 3 um finger at the unit current sits near threshold even at the longest table length, so the
    replica may be a stack of fingers in series on one gate, which we read as one finger of the table
    length at the stack's count times the density (ID scales as W/L). That leaves out the body effect
    of the upper fingers.
    """
    found = []
    for count in SERIES_FINGERS:
        for length in LENGTHS_UM:
            try:
                vgs = kit.diode(BIAS_MODELS["n"], corner, unit_ua * count / WIDTH_UM, length, tail).vgs
            except LutError:
                continue
            found.append((abs(vgs - target_vgs), count, length))
    if not found:
        raise SizingStepError(f"no nfet_01v8 diode at {unit_ua:.2f} uA falls in the tables")
    close = [item for item in found if item[0] <= DIODE_TOLERANCE]
    error, count, length = min(close, key=lambda item: (item[1], item[2])) if close else min(found)
    return Part(BIAS_MODELS["n"], length, count, series=count > 1)


def bias_diodes(spec, kit, density, vds1, vsd4, unit_ua):
    """The vcasp diode for VSD4 + VSG3 and the vcasn replica for VGS2 + VDS1, both aimed at typical."""
    roles, choices, typical = spec.roles, spec.choices, spec.typical
    m1 = kit.on_source(roles["m1"].model, typical, density["m1"], roles["m1"].length_um, vds1, choices["vicm"])
    tail = max(choices["vicm"] - m1.vgs, 0.0)
    m2 = kit.at(roles["m2"].model, typical, density["m2"], roles["m2"].length_um,
                max(choices["vocm"] - tail - vds1, STACK_VDS), tail + vds1)
    m3 = kit.at(roles["m3"].model, typical, density["m3"], roles["m3"].length_um,
                max(spec.vdd - vsd4 - choices["vocm"], STACK_VDS), vsd4)
    casp, _ = nearest_diode(kit, BIAS_MODELS["p"], typical, unit_ua, vsd4 + m3.vgs)
    return casp, casn_replica(kit, typical, unit_ua, m2.vgs + vds1, tail)


def bias_parts(spec, kit, parts, mirror_, design, density):
    """The reference, the vcasp diode, the vcasn replica on the tail node and the cascoded replica of the load.

    casn_source copies a short PMOS diode of its own, casn_mirror. On vcasp, which sits VSD4 + VSG3
    below vdd, it would have no room above its VDSAT at the hot corners, and on vbref it would take
    the CMFB's switching kicks onto vcasn.
    """
    tail_length, scale = spec.roles["m5"].length_um, mirror_.replica_scale
    casp_diode, casn_diode = bias_diodes(spec, kit, density, design["vds1"], design["vsd4"], mirror_.unit_ua)
    load = parts["m4"]
    return {
        "m5": Part(BIAS_MODELS["n"], tail_length, mirror_.tail_fingers),
        "reference": Part(BIAS_MODELS["n"], tail_length, 1),
        "casp_sink": Part(BIAS_MODELS["n"], tail_length, 1),
        "casp_diode": casp_diode,
        "casn_sink": Part(BIAS_MODELS["n"], tail_length, 1),
        "casn_mirror": Part(BIAS_MODELS["p"], CASN_MIRROR_LENGTH, 1),
        "casn_source": Part(BIAS_MODELS["p"], CASN_MIRROR_LENGTH, 1),
        "casn_diode": casn_diode,
        "bref_sink": Part(BIAS_MODELS["n"], tail_length, mirror_.sink_fingers),
        "bref_load": Part(load.model, load.length_um, load.fingers // scale),
        "bref_cascode": Part(parts["m3"].model, parts["m3"].length_um, parts["m3"].fingers // scale),
    }


def branch_currents(mirror_):
    """uA of every part, for one side where the part belongs to a side."""
    unit = mirror_.unit_ua
    side = unit * mirror_.replica_scale * mirror_.sink_fingers
    return {
        "m1": side, "m2": side, "m3": side, "m4": side, "m5": unit * mirror_.tail_fingers,
        "reference": unit, "casp_sink": unit, "casp_diode": unit,
        "casn_sink": unit, "casn_mirror": unit, "casn_source": unit, "casn_diode": unit,
        "bref_sink": unit * mirror_.sink_fingers, "bref_load": unit * mirror_.sink_fingers,
        "bref_cascode": unit * mirror_.sink_fingers,
    }


def supply_current_ua(mirror_):
    """Everything drawn from VDD: the tail with the vcasn replica's share, the reference, and the vcasp,
    vcasn mirror and vbref branches."""
    return mirror_.unit_ua * (mirror_.tail_fingers + 3 + mirror_.sink_fingers)

"""`arcgm size`: the headroom verdict, the sizing steps and the predictions, written to the sizing file."""

import math
from dataclasses import dataclass

from . import headroom, layout, predict, telescopic
from . import sizing as sizing_file
from . import spec as spec_file
from .layout.estimate import node_capacitance
from .lut import pelgrom as pelgrom_table

PREDICTED = {("tt", 27): "typical", ("ss", 125): "slow_hot", ("ff", -40): "fast_cold"}
# predicted figure: (bound, binding)
TARGETS = {
    "gbw_mhz": ("min", True), "dc_gain_db": ("min", True), "phase_margin_deg": ("min", True),
    "supply_current_ua": ("max", True), "offset_sigma_mv": ("max", True), "area_um2": ("max", True),
    "slew_rate_vus": ("min", False), "swing_vpp": ("min", False), "input_noise_nv": ("max", False),
}
STACK_ROLES = {"m1": "input pair", "m2": "nmos cascode", "m3": "pmos cascode", "m4": "pmos load", "m5": "tail"}
BIAS_ROLES = {
    "reference": "reference diode on ibias",
    "casp_sink": "sink of the vcasp branch",
    "casp_diode": "diode that makes vcasp",
    "casn_sink": "sink of the vcasn mirror branch",
    "casn_mirror": "diode that makes vcasnref for casn_source",
    "casn_source": "source of the vcasn branch, gate on vcasnref",
    "casn_diode": "replica that makes vcasn, source on the tail node",
    "bref_sink": "sink of the vbref branch",
    "bref_load": "replica of the load, gate and cascode drain on vbref",
    "bref_cascode": "replica of the PMOS cascode, gate on vcasp",
}


@dataclass(frozen=True)
class Result:
    verdict: headroom.Verdict
    sized: telescopic.Sized = None
    layout: dict = None
    predictions: dict = None   # the predicted corners only
    margins: dict = None
    gains: dict = None
    corners: dict = None       # the same figures at every corner

    def misses(self, spec):
        """(binding, text) of every predicted figure on the wrong side of its target, at any predicted corner."""
        found = []
        for corner, figures in self.predictions.items():
            for name, (bound, binding) in TARGETS.items():
                value, target = figures[name], spec.targets[name]
                if (value < target) if bound == "min" else (value > target):
                    found.append((binding, f"{name} at {corner}: {value:.6g} against the target's {target:g}"))
        return found

    def shortfalls(self, spec):
        """Every device below its floor and every gain below the target, at any corner."""
        found = [f"{name} at {corner}: VDS {-margin * 1000:.0f} mV short of the VDS that keeps its gm/gds floor"
                 for corner, margins in self.margins.items() for name, margin in margins.items() if margin < 0]
        target = spec.targets["dc_gain_db"]
        found += [f"gain at {corner}: {gain:.2f} dB against {target:g} dB"
                  for corner, gain in self.gains.items() if gain < target]
        return found


_ESTIMATES = {}


def layout_capacitance(parts):
    """Junction and wiring capacitance of the generator's drawing on outp, xp and yp, in fF.

    The estimate draws M1 to M4 and takes over 100 ms, so each set of their sizes is estimated
    once a process; the sizing passes and the optimiser's trials ask for the same sizes again and again.
    """
    stack = {name: parts[name] for name in ("m1", "m2", "m3", "m4")}
    key = tuple(sorted(stack.items()))
    if key not in _ESTIMATES:
        found = node_capacitance(sizing_file.parts(sizing_dict_devices(stack), tuple(stack)))
        _ESTIMATES[key] = {key: found[net].total_ff for key, net in
                           (("out", "outp"), ("x", "xp"), ("y", "yp"))}
    return dict(_ESTIMATES[key])


def sizing_dict_devices(parts):
    devices = {}
    for name, part in parts.items():
        devices[name] = {"model": part.model, "w": part.w_um, "l": part.length_um, "fingers": part.fingers}
        if part.series:
            devices[name]["series"] = True
    return {"device": devices}


def _size(spec, kit, verdict):
    density = headroom.densities(spec, kit)
    flow, load, stack = telescopic.size_stack(spec, kit, density, lambda parts: layout_capacitance(parts)["out"])
    mirror = telescopic.mirror(spec, stack, flow.tail_a * 1e6)
    amps = telescopic.branch_currents(mirror)
    actual = {name: part.density(amps[name]) for name, part in stack.items()}
    bias = telescopic.bias_parts(spec, kit, stack, mirror, verdict.design, actual)
    parts = {**stack, **bias}
    return telescopic.Sized(flow, load, parts, mirror)


def area_um2(spec, parts):
    """The footprint of the whole OTA's floorplan, with its routing channels, as the generator places it."""
    sizing = sizing_dict_devices(parts)
    for name, (model, width, length) in spec.switches.items():
        sizing["device"][name] = spec_file.switch_device(model, width, length)
    sizing["capacitors"] = dict(spec.capacitors)
    return layout.footprint(layout.TOP, sizing)


def run(spec, kit, pelgrom_folder=None):
    verdict = headroom.budget(spec, kit)
    if not verdict.fits:
        return Result(verdict)
    telescopic.check_cmfb(spec)
    sized = _size(spec, kit, verdict)
    capacitance = layout_capacitance(sized.parts)
    points = {name: predict.solve(spec, kit, sized, name, verdict.design) for name in spec.corners}
    pelgrom = pelgrom_table.load(pelgrom_folder or kit.folder)
    area = area_um2(spec, sized.parts)
    corners = {name: predict.figures(spec, sized, points[name], pelgrom, capacitance, area) for name in spec.corners}
    predictions = {name: figures for name, figures in corners.items() if spec.corners[name] in PREDICTED}
    gains = {name: predict.gain_db(point, point.amps) for name, point in points.items()}
    margins = {name: predict.margins(point) for name, point in points.items()}
    return Result(verdict, sized, capacitance, predictions, margins, gains, corners)


# the predictions of a written sizing file's own devices, without sizing again

def _written_parts(devices):
    return {name: telescopic.Part(entry["model"], entry["l"], entry["fingers"], bool(entry.get("series", False)))
            for name, entry in devices.items() if name in STACK_ROLES or name in BIAS_ROLES}


def _written_mirror(parts, point):
    scale = math.gcd(parts["m3"].fingers, parts["m4"].fingers)
    return telescopic.Mirror(point["ibias_ua"], scale, parts["bref_sink"].fingers)


def predictions_of(spec, kit, written, pelgrom_folder=None):
    """The figures at the predicted corners for the devices of a sizing file, as this package predicts them.

    written is the parsed sizing file; spec carries the choices that wrote it.
    """
    try:
        point = written["operating_point"]
        parts = _written_parts(written["device"])
        mirror = _written_mirror(parts, point)
    except (KeyError, TypeError) as error:
        raise sizing_file.SizingError(f"the sizing file has no {error} where the predictions need it") from None
    sized = telescopic.Sized(None, None, parts, mirror)
    design = {"floor_n": point["floor_n"], "floor_p": point["floor_p"]}
    capacitance = layout_capacitance(parts)
    pelgrom = pelgrom_table.load(pelgrom_folder or kit.folder)
    area = area_um2(spec, parts)
    found = {}
    for name, corner in spec.corners.items():
        if corner in PREDICTED:
            op = predict.solve(spec, kit, sized, name, design)
            found[name] = predict.figures(spec, sized, op, pelgrom, capacitance, area)
    return found


# the sizing file

def number(value):
    """Five significant digits, so that the file is the same on any machine."""
    text = f"{value:.5g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def table(title, values):
    lines = [f"[{title}]"]
    for key, value in values.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        elif isinstance(value, int):
            lines.append(f"{key} = {value}")
        else:
            lines.append(f"{key} = {number(value)}")
    return lines + [""]


def _operating_point(spec, result):
    sized, verdict = result.sized, result.verdict
    flow, load = sized.currents, sized.load
    return {
        "vdd": spec.vdd, "vicm": spec.choices["vicm"], "vocm": spec.choices["vocm"],
        "tail_current_ua": flow.tail_a * 1e6, "slew_tail_ua": flow.tail_min_a * 1e6,
        "ibias_ua": sized.mirror.unit_ua, "gm1_ms": flow.gm1_s * 1e3, "gm_id1": flow.gm_id1,
        "c_total_ff": flow.c_total_f * 1e15, "c_slew_ff": flow.c_slew_f * 1e15, "c_load_ff": load.cl_ff,
        "c_cmfb_ff": load.cmfb_ff,
        "c_devices_ff": load.devices_ff, "c_layout_ff": load.layout_ff,
        "vds1": verdict.design["vds1"], "vsd4": verdict.design["vsd4"],
        "floor_n": verdict.design["floor_n"], "floor_p": verdict.design["floor_p"],
        **{f"{key}_mismatch_3sigma_pct": value * 100 for key, value in telescopic.cmfb_mismatch(spec).items()},
    }


def _devices(sized):
    lines = []
    for name, part in sized.parts.items():
        role = STACK_ROLES.get(name) or BIAS_ROLES[name]
        values = {"role": role, "model": part.model, "w": part.w_um, "l": part.length_um, "fingers": part.fingers}
        if part.series:
            values["series"] = True
        lines += table(f"device.{name}", values)
    return lines


def _switches(spec):
    lines = []
    for name, (model, width, length) in spec.switches.items():
        role = spec_file.SWITCHES[name][1]
        lines += table(f"device.{name}", {"role": role, **spec_file.switch_device(model, width, length)})
    return lines


def _headroom(verdict):
    lines = table("headroom", {"verdict": verdict.word})
    for term in verdict.terms:
        lines += _table_array("headroom.term", {"name": term.name, "corner": term.corner, "have": term.have,
                                                "need": term.need, "unit": term.unit, "binding": term.binding})
    return lines


def _table_array(title, values):
    return [f"[[{title}]]"] + table(title, values)[1:]


def text(spec, result, spec_path, writer="arcgm size", extra=()):
    """The sizing file; extra holds the lines of further tables, written after the predictions."""
    lines = [
        f"# Written by `{writer}` from {spec_path}; change that file and run make, never this one.",
        "# Widths and lengths in um. A device's finger width is w / fingers.",
        "# area_um2 is the footprint of the whole OTA's floorplan, every cell placed with the routing",
        "# channels kept free for the wiring, before any routing is drawn.",
        "",
    ]
    lines += table("operating_point", _operating_point(spec, result))
    lines += _headroom(result.verdict)
    lines += _devices(result.sized)
    lines += _switches(spec)
    lines += table("capacitors", dict(spec.capacitors))
    for corner, figures in result.predictions.items():
        lines += table(f"predictions.{corner}", figures)
    for corner, margins in result.margins.items():
        lines += table(f"margins.{corner}", {"dc_gain_db": result.gains[corner] - spec.targets["dc_gain_db"],
                                              **{f"{name}_vds": value for name, value in margins.items()}})
    lines += list(extra)
    return "\n".join(lines).rstrip() + "\n"


# what arcgm size prints

def load_sum(result):
    flow, load = result.sized.currents, result.sized.load
    return (f"C_total {flow.c_total_f * 1e15:.1f} fF = CL {load.cl_ff:.1f} + CMFB {load.cmfb_ff:.1f} "
            f"+ M2 and M3 drains {load.devices_ff:.1f} + junctions and wiring {load.layout_ff:.1f}")


def target_text(spec, name):
    """The bound of a predicted figure as the figure table prints it, empty for a figure without a target."""
    if spec is None or name not in TARGETS:
        return ""
    bound, binding = TARGETS[name]
    return f"{bound} {spec.targets[name]:g}" + ("" if binding else " (stretch)")


def summary(result, spec=None):
    """The currents of the flow and the predicted figures; with the spec, each figure's target beside it."""
    flow = result.sized.currents
    lines = [
        load_sum(result),
        f"I_T {flow.tail_a * 1e6:.2f} uA (SR * C_total with the input gate, {flow.c_slew_f * 1e15:.1f} fF, "
        f"{flow.tail_min_a * 1e6:.2f} uA), "
        f"gm1 {flow.gm1_s * 1e3:.4f} mS, gm/ID1 {flow.gm_id1:.2f} /V at {flow.side_a * 1e6:.2f} uA a side",
    ]
    names = list(next(iter(result.predictions.values())))
    width = max(len(name) for name in names)
    heading = "figure".ljust(width) + "".join(f"{corner:>12}" for corner in result.predictions)
    lines.append(heading + ("  target" if spec is not None else ""))
    for name in names:
        values = "".join(f"{figures[name]:>12.4g}" for figures in result.predictions.values())
        lines.append((name.ljust(width) + values + "  " + target_text(spec, name)).rstrip())
    return "\n".join(lines)

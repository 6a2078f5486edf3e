#!/usr/bin/env python3
"""Slew rate of the step bench against the tail current over the capacitance that each output carries."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from arcgm import benches

ROOT = Path(__file__).resolve().parent.parent
STEP_BENCH = ROOT / "benches" / "step.sp"
DUT_BENCH = ROOT / "benches" / "dut.spice"
RUNS = ROOT / "build" / "checks" / "slew_rate"
TOLERANCE = 0.15
STEP_FIGURES = ("sr_vus", "outd_up_vus", "outd_down_vus")

# The step bench steps in phase 2, where the top plate of Cs is switched onto its output and the
# bottom plate onto cmfb, and the feedback source puts the input gate on the output as well. cmfb
# holds still for a differential step, so Cc and Cs count as capacitance to ground.
# The input gate is priced at the balanced operating point. While the pair is switched, one input
# has lost its channel and the other's source follows its gate, so the bench slews faster than
# this prediction (by 10.7 percent at typical on the schematic netlists).
SIDES = {"outp": ("outp", "inp", "xdut.csp_top"), "outn": ("outn", "inn", "xdut.csn_top")}
INPUTS = {"inp", "inn"}

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TERMINALS = "dgs"


class CheckError(RuntimeError):
    pass


@dataclass
class Element:
    path: str
    kind: str        # mos, mim or capacitor
    nodes: tuple
    model: str = ""

    @property
    def probe(self):
        """The ngspice name of the element's model instance, for @name[quantity]."""
        if self.kind == "mos":
            return f"m.{self.path}.m{self.model}"
        if self.kind == "mim":
            return f"c.{self.path}.c1"
        return self.path


@dataclass
class Prediction:
    i_tail_ua: float
    i_sink_ua: float
    sides_ff: dict
    parts_ff: dict = field(default_factory=dict)

    @property
    def rate_vus(self):
        """Half the tail current charges each side while the other half discharges the other."""
        return sum(self.i_tail_ua / 2 / capacitance for capacitance in self.sides_ff.values()) * 1e3


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text):
    """Ports and element lines of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = ([word for word in fields[2:] if "=" not in word], [])
        elif fields[0] == ".ends":
            current = None
        elif current is None:
            raise CheckError(f"a line outside any .subckt: {line!r}")
        else:
            found[current][1].append(line)
    return found


def flatten(definitions, lines, prefix="", outer=None):
    """Kit elements and capacitors below one level, each with its path and the nets that it reaches."""
    outer = outer or {}

    def net(name):
        if name in outer:
            return outer[name]
        return f"{prefix}.{name}" if prefix and name != "0" else name

    elements = []
    for line in lines:
        fields = line.split()
        name, words = fields[0], [word for word in fields[1:] if "=" not in word]
        path = f"{prefix}.{name}" if prefix else name
        if name[0] in "iv":
            continue
        if name[0] == "c" and len(words) >= 3:
            elements.append(Element(path, "capacitor", (net(words[0]), net(words[1]))))
            continue
        if name[0] != "x" or len(words) < 2:
            raise CheckError(f"{path}: an element that the check does not read: {line!r}")
        model, nodes = words[-1], tuple(net(word) for word in words[:-1])
        if model in definitions:
            ports, body = definitions[model]
            if len(ports) != len(nodes):
                raise CheckError(f"{path}: {len(nodes)} nets for the {len(ports)} ports of {model}")
            elements += flatten(definitions, body, path, dict(zip(ports, nodes)))
        elif MOS_MODEL.match(model) and len(nodes) == 4:
            elements.append(Element(path, "mos", nodes, model))
        elif MIM_MODEL.match(model) and len(nodes) == 2:
            elements.append(Element(path, "mim", nodes, model))
        else:
            raise CheckError(f"{path}: {model} with {len(nodes)} nets is no cell and no kit device that the "
                             "check reads")
    return elements


def dut_elements():
    """Every element of the DUT and of the bench around it in dut.spice."""
    definitions = {}
    for cell in benches.CELLS:
        path = benches.NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise CheckError(f"{path} is missing: run make netlists")
        definitions.update(subcircuits(path.read_text()))
    if not DUT_BENCH.is_file():
        raise CheckError(f"{DUT_BENCH} is missing")
    return flatten(definitions, logical_lines(DUT_BENCH.read_text()))


def on_side(element, nets):
    """Terminal letters (d, g, s, or the plate count) of an element that sit on one output's nets."""
    if element.kind == "mos":
        return "".join(letter for letter, node in zip(TERMINALS, element.nodes) if node in nets)
    return sum(node in nets for node in element.nodes)


def quantities(element, terminals):
    """The operating-point quantities that price an element's share of one side.

    The terminals on the side move together while the others hold still, so a MOS adds the model's
    intrinsic c_ij summed over those terminals, the overlaps to gates off the side or from a gate on
    it, and the junctions of its drain and source on it.
    """
    if element.kind != "mos":
        return ["capacitance"] if terminals == 1 else []
    if not terminals:
        return []
    wanted = [f"c{row}{column}" for row in terminals for column in terminals]
    if "g" in terminals:
        wanted.append("cgbo")
    wanted += ["cgdo"] if ("g" in terminals) != ("d" in terminals) else []
    wanted += ["cgso"] if ("g" in terminals) != ("s" in terminals) else []
    wanted += ["capbd"] if "d" in terminals else []
    wanted += ["capbs"] if "s" in terminals else []
    return wanted


def key(number, quantity):
    return f"e{number}_{quantity}"


def op_queries(elements):
    """(key, probe, quantity) for every value that the prediction reads from the .op."""
    queries = []
    for index, element in enumerate(elements):
        wanted = set()
        for nets in SIDES.values():
            wanted.update(quantities(element, on_side(element, nets)))
        if element.kind == "mos" and (element.nodes[1] in INPUTS or element.nodes[0] == "xdut.tail"):
            wanted.add("id")
        queries += [(key(index, quantity), element.probe, quantity) for quantity in sorted(wanted)]
    return queries


def op_deck(queries):
    lines = ["telescopic_ota operating point in phase 2 for the slew-rate check",
             ".include build/netlist/telescopic_ota.operating_point.spice",
             ".include benches/dut.spice",
             ".include benches/static_clocks.spice",
             ".include benches/dc_loop.spice",
             ".control", "alterparam phase=2", "reset", "op"]
    for name, probe, quantity in queries:
        lines += [f"let value = @{probe}[{quantity}]", f'echo "{name} = $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_figures(text, names):
    """One finite value for each name, from the `name = value` lines of a run's output."""
    found = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise CheckError(f"the run printed no {name}")
        if len(lines) > 1:
            raise CheckError(f"the run printed {name} {len(lines)} times")
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*({NUMBER})", lines[0])
        if not match or not math.isfinite(float(match.group(1))):
            raise CheckError(f"the run printed {lines[0]!r}, which is no number")
        found[name] = float(match.group(1))
    return found


def side_part(element, terminals):
    if element.kind == "mos":
        return "input gate" if "g" in terminals else "devices"
    return {"capacitor": "load", "mim": "Cc and Cs"}[element.kind]


def side_capacitances(elements, values, side):
    """fF that one output carries, split by kind of part."""
    nets, others = SIDES[side], [nets for name, nets in SIDES.items() if name != side]
    parts = {}
    for number, element in enumerate(elements):
        terminals = on_side(element, nets)
        if not terminals:
            continue
        if any(on_side(element, other) for other in others):
            raise CheckError(f"{element.path} touches both outputs, which the prediction does not price")
        farads = sum(values[key(number, quantity)] for quantity in quantities(element, terminals))
        part = side_part(element, terminals)
        parts[part] = parts.get(part, 0.0) + farads * 1e15
    if sum(parts.values()) <= 0:
        raise CheckError(f"{side} carries no capacitance")
    return parts


def predict(elements, values):
    """Tail current into the input pair, the tail sink's current, and each side's capacitance."""
    def current_ua(test):
        found = [values[key(number, "id")] for number, element in enumerate(elements)
                 if element.kind == "mos" and test(element)]
        if not found:
            raise CheckError("no device found for a current of the tail")
        return sum(found) * 1e6

    parts = {side: side_capacitances(elements, values, side) for side in SIDES}
    return Prediction(i_tail_ua=current_ua(lambda element: element.nodes[1] in INPUTS),
                      i_sink_ua=current_ua(lambda element: element.nodes[0] == "xdut.tail"),
                      sides_ff={side: sum(split.values()) for side, split in parts.items()},
                      parts_ff=parts)


def compare(measured, prediction, tolerance=TOLERANCE):
    """sr_vus against I_T / C_total, after the edges and the least of them are checked; the ratio or CheckError."""
    missing = [name for name in STEP_FIGURES if name not in measured]
    if missing:
        raise CheckError(f"the step bench gave no {', '.join(missing)}")
    if not all(math.isfinite(measured[name]) for name in STEP_FIGURES):
        raise CheckError(f"a slope that is not finite: {[measured[name] for name in STEP_FIGURES]}")
    least, up, down = (measured[name] for name in STEP_FIGURES)

    # the differential output rises on the up step and falls on the down step
    if up <= 0:
        raise CheckError(f"outd_up_vus is {up:g}, not a rise: a slope from the wrong edge or with the wrong sign")
    if down >= 0:
        raise CheckError(f"outd_down_vus is {down:g}, not a fall: a slope from the wrong edge or with the wrong sign")
    if not math.isclose(least, min(up, -down), rel_tol=1e-5):
        raise CheckError(f"sr_vus is {least:g}, not the smaller of {up:g} and {-down:g}")

    predicted = prediction.rate_vus
    if not math.isfinite(predicted) or predicted <= 0:
        raise CheckError(f"the predicted rate is {predicted:g} V/us")
    ratio = least / predicted
    if abs(ratio - 1) > tolerance:
        raise CheckError(f"sr_vus {least:.4g} V/us is {100 * (ratio - 1):+.1f} percent from I_T / C_total = "
                         f"{predicted:.4g} V/us, beyond {100 * tolerance:g} percent")
    return ratio


def run_output(deck_text, folder):
    benches.run(deck_text, folder)
    output = Path(folder) / "ngspice.out"
    if not output.is_file():
        raise CheckError(f"{output} is missing after the run")
    return output.read_text(errors="replace")


def run(corner="typical", folder=RUNS):
    """The .op deck and the step bench at one corner; the step figures and the prediction."""
    elements = dut_elements()
    queries = op_queries(elements)
    op_text = benches.deck(op_deck(queries), corner)
    step_text = benches.deck(STEP_BENCH.read_text(), corner)

    # two ngspice runs side by side, each on its one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        op_run = pool.submit(run_output, op_text, Path(folder) / corner / "op")
        step_run = pool.submit(run_output, step_text, Path(folder) / corner / "step")
        op_output, step_output = op_run.result(), step_run.result()
    values = read_figures(op_output, [name for name, _, _ in queries])
    return read_figures(step_output, STEP_FIGURES), predict(elements, values)


def report(measured, prediction):
    lines = [f"step bench: sr_vus {measured['sr_vus']:.4g}, outd_up_vus {measured['outd_up_vus']:.4g}, "
             f"outd_down_vus {measured['outd_down_vus']:.4g}",
             f"I_T {prediction.i_tail_ua:.4g} uA into the input pair ({prediction.i_sink_ua:.4g} uA in the tail sink)"]
    for side, parts in prediction.parts_ff.items():
        split = ", ".join(f"{part} {farads:.4g}" for part, farads in sorted(parts.items()))
        lines.append(f"{side}: C_total {prediction.sides_ff[side]:.4g} fF ({split})")
    lines.append(f"I_T / C_total {prediction.rate_vus:.4g} V/us")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=list(benches.corners()))
    arguments = parser.parse_args(argv)
    try:
        measured, prediction = run(arguments.corner)
    except (benches.BenchError, CheckError) as error:
        print(f"slew_rate: FAIL {arguments.corner}: {error}")
        return 1
    for line in report(measured, prediction):
        print(f"slew_rate: {line}")
    try:
        ratio = compare(measured, prediction)
    except CheckError as error:
        print(f"slew_rate: FAIL {arguments.corner}: {error}")
        return 1
    print(f"slew_rate: PASS {arguments.corner}, sr_vus {100 * (ratio - 1):+.1f} percent from I_T / C_total, "
          f"within {100 * TOLERANCE:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

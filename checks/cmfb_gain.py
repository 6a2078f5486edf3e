#!/usr/bin/env python3
"""Low-frequency gain of the cmfb bench against a hand calculation from the operating point."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cmfb  # noqa: E402
import cmfb_probe  # noqa: E402
from arcgm import benches  # noqa: E402

TOLERANCE_DB = 2.0
MOST_PHASE_DEG = 90.0
PHASES = cmfb.PHASES
NETLISTS = ROOT / "build" / "netlist"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# finger groups by cell and element name, with the ngspice parameters that the calculation reads
TRANSISTORS = {"input_pair": r"x(m1[ab])_\d+", "ncascode_array": r"x(m2[ab])_\d+",
               "pload_array": r"x(m[34][ab])_\d+", "tail_bias": r"x(m5)_\d+"}
CAPACITORS = {"cmfb_caps": r"x(c[cs][pn])\d+"}
PARAMETERS = ("gm", "gmbs", "gds")
GATE = ("cgg", "cgd", "cgso", "cgdo", "cgbo")
GROUPS = [f"m{stage}{side}" for stage in "1234" for side in "ab"] + ["m5"]
NAMES = ([f"{group}_{parameter}" for group in GROUPS for parameter in PARAMETERS]
         + [f"m4{side}_{parameter}" for side in "ab" for parameter in GATE] + ["ccp", "ccn", "csp", "csn"])


class CheckError(Exception):
    pass


def fingers():
    """(printed name, ngspice vector) of every finger that the calculation sums."""
    text = "".join((NETLISTS / f"{cell}.spice").read_text() for cell in benches.CELLS)
    cells = cmfb_probe.subcircuits(cmfb_probe.statements(text.splitlines(keepends=True)))
    instances = {part.model: part.name for part in cells["telescopic_ota"].body if part.kind == "instance"}
    vectors = []
    for cell, pattern in {**TRANSISTORS, **CAPACITORS}.items():
        for part in cells[cell].body:
            match = re.fullmatch(pattern, part.name)
            if not match:
                continue
            path = f"xdut.{instances[cell]}.{part.name}"
            if cell in CAPACITORS:
                vectors.append((match.group(1), f"@c.{path}.c1[capacitance]"))
            else:
                group = match.group(1)
                wanted = PARAMETERS + (GATE if group.startswith("m4") else ())
                vectors += [(f"{group}_{parameter}", f"@m.{path}.m{part.model}[{parameter}]") for parameter in wanted]
    return vectors


def operating_point_deck():
    lines = ["telescopic_ota operating point of the common-mode loop in each clock phase",
             ".include build/netlist/telescopic_ota.operating_point.spice", ".include benches/dut.spice",
             ".include benches/static_clocks.spice", ".include benches/dc_loop.spice", ".control"]
    for phase in PHASES:
        lines += [f"alterparam phase={phase}", "reset", "op", f"echo \"phase = {phase}\""]
        for name, vector in fingers():
            lines += [f"let value = {vector}", f"echo \"{name} = $&value\""]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse(text, where):
    """Printed `name = value` pairs in order. Any other line is an error."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        try:
            pairs.append((match.group(1), float(match.group(2))))
        except (AttributeError, ValueError):
            raise CheckError(f"{where} line {number}: {line.strip()!r} is not `name = number`") from None
    return pairs


def by_phase(pairs, where):
    """Sums of each name over the fingers, one dict for each phase, split at the `phase = N` lines."""
    phases = []
    for name, value in pairs:
        if name == "phase":
            phases.append({})
        elif not phases:
            raise CheckError(f"{where}: {name} comes before the first phase line")
        else:
            phases[-1][name] = phases[-1].get(name, 0.0) + value
    if len(phases) != len(PHASES):
        raise CheckError(f"{where}: {len(phases)} phases, not {len(PHASES)}")
    for phase, sums in zip(PHASES, phases):
        missing = [name for name in NAMES if name not in sums]
        if missing:
            raise CheckError(f"{where}: phase {phase} has no {', '.join(missing)}")
    return phases


def drain_resistance(source_load, gm, gmbs, gds):
    """Looking into the drain of a transistor with source_load under its source."""
    return 1 / gds + source_load * (1 + (gm + gmbs) / gds)


def source_resistance(drain_load, gm, gmbs, gds):
    """Looking into the source of a transistor with drain_load on its drain."""
    return (1 / gds + drain_load) / (1 + (gm + gmbs) / gds)


def parallel(first, second):
    return first * second / (first + second)


def device(op, group):
    return [op[f"{group}_{parameter}"] for parameter in PARAMETERS]


def pull_down(op, side):
    """The cascode M2 over M1 over half of M5, as one side sees the tail in common mode."""
    pair = drain_resistance(2 / op["m5_gds"], *device(op, f"m1{side}"))
    return drain_resistance(pair, *device(op, f"m2{side}"))


def output_resistance(op, side):
    up = drain_resistance(1 / op[f"m4{side}_gds"], *device(op, f"m3{side}"))
    return parallel(up, pull_down(op, side))


def gate_capacitance(op, side):
    """The M4 gates of one side at low frequency, where yp swings some 35 dB above them.

    That swing multiplies the gate-drain overlap cgdo and the intrinsic cgd, and at typical they then
    hold two thirds of the node's capacitance. With cgg alone the calculation reads 7.5 dB high.
    """
    drain = parallel(1 / op[f"m4{side}_gds"], source_resistance(pull_down(op, side), *device(op, f"m3{side}")))
    swing = op[f"m4{side}_gm"] * drain
    gate = {parameter: op[f"m4{side}_{parameter}"] for parameter in GATE}
    return gate["cgg"] + gate["cgso"] + gate["cgbo"] + gate["cgdo"] + swing * (gate["cgdo"] - gate["cgd"])


def hand_gain_db(op, phase):
    """Loop gain at low frequency: the loads' gm into the output resistance, back through the capacitive divider."""
    coupling = {"a": op["ccp"], "b": op["ccn"]}
    if phase == 2:
        coupling = {"a": op["ccp"] + op["csp"], "b": op["ccn"] + op["csn"]}
    node = sum(coupling.values()) + sum(gate_capacitance(op, side) for side in "ab")
    gain = sum(op[f"m4{side}_gm"] * output_resistance(op, side) * coupling[side] for side in "ab") / node
    if not gain > 0:
        raise CheckError(f"phase {phase}: a loop gain of {gain:g} from the operating point")
    return 20 * math.log10(gain)


def bench_figures(pairs, where):
    """gain_db and gain_deg of each phase from a bench's printout."""
    figures = {}
    for name in ("gain_db", "gain_deg"):
        found = [value for key, value in pairs if key == name]
        if len(found) != len(PHASES):
            raise CheckError(f"{where}: {len(found)} values of {name}, not one for each of {len(PHASES)} phases")
        figures[name] = found
    return [{name: values[index] for name, values in figures.items()} for index in range(len(PHASES))]


def judge(hand_db, bench):
    """Problems of one phase: a sign that is not negative feedback, or a gain off the hand figure."""
    problems = []
    if abs(bench["gain_deg"]) > MOST_PHASE_DEG:
        problems.append(f"the bench's loop gain has a phase of {bench['gain_deg']:.1f} deg, "
                        "so it is not negative feedback")
    difference = bench["gain_db"] - hand_db
    if abs(difference) > TOLERANCE_DB:
        problems.append(f"the bench is {difference:+.2f} dB off the hand calculation, more than {TOLERANCE_DB} dB")
    return problems


def header(corner, folder):
    """A header like signoff's: the kit at the corner, the temperature and the supply."""
    known = benches.corners()
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n{benches.kit_header(known[corner])}\n.temp {known[corner]['temp']}\n"
                    ".param vdd=1.8\n.option seed=1\n")
    return path


def schematic(folder):
    path = folder / "cells.spice"
    path.write_text("".join((NETLISTS / f"{cell}.spice").read_text() for cell in benches.CELLS))
    return path


def run_operating_point(corner, folder):
    values = benches.run(benches.deck(operating_point_deck(), corner), folder / "op")
    text = "".join(f"{name} = {value:.6g}\n" for name, value in values)
    (folder / "op.txt").write_text(text)
    return text


def run_bench(corner, folder):
    results = cmfb.measure(header(corner, folder), schematic(folder), folder / "bench")
    text = "".join(f"{name} = {value:.6g}\n" for result in results for name, value in result.items())
    (folder / "bench.txt").write_text(text)
    return text


def main(argv):
    parser = argparse.ArgumentParser(description="The cmfb bench's low-frequency loop gain against a hand calculation.")
    parser.add_argument("--corner", default="typical", choices=sorted(benches.corners()))
    parser.add_argument("--op", type=Path, help="printed operating point to read instead of running it")
    parser.add_argument("--bench", type=Path, help="printout of the cmfb bench to read instead of running it")
    parser.add_argument("--folder", type=Path, help="where the runs go (build/cmfb_gain/CORNER)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "cmfb_gain" / arguments.corner
    try:
        folder.mkdir(parents=True, exist_ok=True)
        op_text = arguments.op.read_text() if arguments.op else run_operating_point(arguments.corner, folder)
        bench_text = arguments.bench.read_text() if arguments.bench else run_bench(arguments.corner, folder)
        operating_points = by_phase(parse(op_text, "operating point"), "operating point")
        figures = bench_figures(parse(bench_text, "bench"), "bench")
        hands = [hand_gain_db(op, phase) for op, phase in zip(operating_points, PHASES)]
    except (OSError, UnicodeDecodeError, CheckError, cmfb_probe.ProbeError, benches.BenchError,
            cmfb.MeasureError) as error:
        print(f"cmfb_gain: {error}")
        print("cmfb_gain: ERROR")
        return 2
    failed = False
    for phase, hand_db, bench in zip(PHASES, hands, figures):
        print(f"phase {phase}: bench {bench['gain_db']:.2f} dB at {bench['gain_deg']:.1f} deg, hand {hand_db:.2f} dB")
        for problem in judge(hand_db, bench):
            print(f"phase {phase}: {problem}")
            failed = True
    print(f"cmfb_gain: {'FAIL' if failed else 'PASS'} {arguments.corner}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

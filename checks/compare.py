#!/usr/bin/env python3
"""Predicted figures of the committed sizing against our own ngspice runs on its schematic."""

import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from arcgm import benches, optimize, size, spec as spec_file
from arcgm.devices import Kit
from arcgm.layout.drawing import LayoutError
from arcgm.lut.grid import LutError
from arcgm.sizing import SizingError
from arcgm.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "telescopic_ota" / "sizing.toml"
SPEC = ROOT / "designs" / "telescopic_ota" / "spec.toml"
LUT = ROOT / "build" / "lut"
# the sizing file writes five significant digits
WRITTEN_TOLERANCE = 1e-4
GDS = ROOT / "build" / "gds" / "telescopic_ota.gds"
RUNS = ROOT / "build" / "compare"
TABLE = "compare.csv"

CORNERS = ("typical", "slow_hot", "fast_cold")
TOLERANCE = 0.30
GAIN_TOLERANCE_DB = 3.0
# A measurement of exactly 1.3 times its prediction divides to a few ulps past 1.3, so each bound
# carries this much slack to let the limit itself pass.
SLACK = 1e-9
OFFSET_SAMPLES = 30
OFFSET_CORNER = "typical"

# sizing-file key: run, printed name, values printed (one for each clock phase), which one counts
BENCH_FIGURES = {
    "gbw_mhz": ("ac", "gbw_mhz", 2, min),
    "dc_gain_db": ("ac", "gain_db", 2, min),
    "phase_margin_deg": ("loop", "pm_deg", 2, min),
    "slew_rate_vus": ("step", "sr_vus", 1, min),
    "input_noise_nv": ("noise", "vn_nv", 2, max),
    "supply_current_ua": ("op", "idd_ua", 2, max),
}
EVERY_CORNER = ("gm1_ms", *BENCH_FIGURES)
TYPICAL_ONLY = ("offset_sigma_mv", "area_um2")
DECIBELS = {"dc_gain_db"}
BENCH_RUNS = ("op", "ac", "loop", "noise", "step")

# the supply and clock sources that every offset copy shares
SHARED_SOURCES = {"vdd", "vph1", "vph2"}
SIDES = ("inp", "inn")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBE = re.compile(r"\bv\(([^)]+)\)", re.IGNORECASE)


class CheckError(RuntimeError):
    pass


class Reason(str):
    """Why a prediction or a measurement is missing, in place of its value."""


def _sizing_tables(sizing_path):
    try:
        with Path(sizing_path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{sizing_path} can't be read: {error}") from error


def written_predictions(tables, sizing_path):
    """{corner: {key: value}} of the sizing file's own [predictions.*] tables."""
    found = tables.get("predictions")
    if not isinstance(found, dict) or not found:
        raise CheckError(f"{sizing_path} holds no [predictions.*] tables")
    return {corner: dict(values) for corner, values in found.items()}


def predictions(sizing_path, spec_path=SPEC, lut_folder=LUT):
    """Predicted figures by corner, {corner: {key: value}}, as the imported arcgm predicts them for the
    sizing file's own devices, with the spec and the optimiser's choices that wrote it."""
    tables = _sizing_tables(sizing_path)
    try:
        point = optimize.read_point(tables.get("optimizer", {}).get("choices"))
        spec = optimize.variant(spec_file.load(spec_path), point)
        return size.predictions_of(spec, Kit(lut_folder), tables)
    except (optimize.OptimizeError, SizingError, SpecError, LutError, LayoutError) as error:
        raise CheckError(f"the predictions of {sizing_path} can't be made: {error}") from error


def stale(written, predicted, tolerance=WRITTEN_TOLERANCE):
    """Figures that the sizing file gives otherwise than the package predicts, as text."""
    found = []
    for corner, figures in predicted.items():
        for key, value in figures.items():
            given = written.get(corner, {}).get(key)
            if not isinstance(given, (int, float)) or abs(given - value) > tolerance * max(abs(value), 1e-12):
                found.append(f"{key} at {corner}: the file gives {given!r}, the package predicts {value:.5g}")
    return found


def compared(corner):
    """The sizing-file keys that are held to ngspice at one corner."""
    return EVERY_CORNER + (TYPICAL_ONLY if corner == OFFSET_CORNER else ())


# judging

@dataclass
class Row:
    corner: str
    key: str
    predicted: float | None
    measured: float | None
    deviation: float | None = None
    problem: str = ""

    @property
    def passed(self):
        return not self.problem

    @property
    def judged(self):
        """A row whose two values were there to be held against each other."""
        return self.deviation is not None

    def shown_deviation(self):
        if self.deviation is None:
            return "-"
        return f"{self.deviation:+.2f} dB" if self.key in DECIBELS else f"{self.deviation:.3f}"

    def cells(self):
        def shown(value):
            return "-" if value is None else f"{value:.5g}"
        result = "pass" if self.passed else f"FAIL {self.problem}"
        return [self.corner, self.key, shown(self.predicted), shown(self.measured), self.shown_deviation(), result]


def _value(what, value):
    """A finite number, or the reason why there is none."""
    if isinstance(value, Reason):
        return None, str(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None, f"the {what} is {value!r}, not a number"
    return float(value), ""


def judge(corner, key, predicted, measured):
    """One row. A prediction or a measurement may be a Reason why it is missing, which fails the row."""
    predicted, predicted_problem = _value("prediction", predicted)
    measured, measured_problem = _value("measurement", measured)
    row = Row(corner, key, predicted, measured, problem=predicted_problem or measured_problem)
    if row.problem:
        return row

    if key in DECIBELS:
        row.deviation = measured - predicted
        if abs(row.deviation) > GAIN_TOLERANCE_DB + SLACK:
            row.problem = f"more than {GAIN_TOLERANCE_DB:g} dB apart"
        return row
    if predicted <= 0:
        row.problem = "a ratio needs a positive prediction"
        return row
    row.deviation = measured / predicted
    if abs(row.deviation - 1) > TOLERANCE + SLACK:
        row.problem = f"more than {100 * TOLERANCE:g} percent apart"
    return row


def judge_all(predicted, measured):
    """Every row at the three corners; a corner or figure missing on either side is a failed row."""
    rows = []
    for corner in CORNERS:
        for key in compared(corner):
            unpredicted = Reason(f"the sizing file predicts no {key} at {corner}")
            prediction = predicted.get(corner, {}).get(key, unpredicted)
            measurement = measured.get(corner, {}).get(key, Reason(f"nothing measured {key} at {corner}"))
            rows.append(judge(corner, key, prediction, measurement))
    return rows


def verdict(rows):
    outside = sum(1 for row in rows if not row.passed and row.judged)
    broken = sum(1 for row in rows if not row.passed and not row.judged)
    if not rows:
        return "compare: FAIL (nothing compared)"
    if not outside and not broken:
        return "compare: PASS"
    words = [f"{outside} figures outside"] + ([f"{broken} not measured"] if broken else [])
    return f"compare: FAIL ({', '.join(words)})"


# reading the runs

def printed(text, name, count):
    """The values that a run printed under one name, exactly `count` of them, each a finite number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    values = []
    for line in lines:
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*({NUMBER})", line)
        if not match or not math.isfinite(float(match.group(1))):
            raise CheckError(f"the run printed {line!r}, which is no number")
        values.append(float(match.group(1)))
    if len(values) != count:
        raise CheckError(f"the run printed {len(values)} values of {name}, not {count}")
    return values


def gm1_ms(text, fingers):
    """gm of one side's M1 fingers summed, as the mean of the two sides."""
    sides = [sum(printed(text, f"gm_{side}", len(fingers[side]))) for side in SIDES]
    return statistics.mean(sides) * 1e3


def offset_sigma_mv(text, samples=OFFSET_SAMPLES):
    offsets = printed(text, "vos_mv", samples)
    if len(set(offsets)) < samples:
        raise CheckError(f"only {len(set(offsets))} different offsets among {samples} copies, so they share "
                         "their mismatch")
    return statistics.stdev(offsets)


def measure(outputs, fingers, area):
    """{corner: {key: value or the reason why there is none}} from each run's output text.

    outputs maps (corner, run) to the run's text, or to a CheckError or BenchError when it failed.
    """
    def read(corner, run, reader):
        output = outputs.get((corner, run), CheckError(f"no {run} run at {corner}"))
        if isinstance(output, Exception):
            return Reason(f"{run} run: {output}")
        try:
            return reader(output)
        except CheckError as error:
            return Reason(f"{run} run: {error}")

    measured = {}
    for corner in CORNERS:
        found = {"gm1_ms": read(corner, "gm1", lambda text: gm1_ms(text, fingers))}
        for key, (run, name, count, pick) in BENCH_FIGURES.items():
            found[key] = read(corner, run, lambda text: pick(printed(text, name, count)))
        if corner == OFFSET_CORNER:
            found["offset_sigma_mv"] = read(corner, "offset", offset_sigma_mv)
            found["area_um2"] = area
        measured[corner] = found
    return measured


def gds_area_um2(path=GDS):
    """w * h of the bounding box of the GDS's one top cell, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make layouts")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise CheckError(f"{path} can't be read: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, not one")
    box = tops[0].bounding_box()
    if box is None:
        raise CheckError(f"{path}: the top cell {tops[0].name} is empty")
    (left, bottom), (right, top) = box
    return (right - left) * (top - bottom) * (library.unit / 1e-6) ** 2


# decks

def input_fingers(path=None):
    """Instance name and kit model of each M1 finger, by the input that its gate sits on."""
    path = Path(path or benches.NETLISTS / "input_pair.spice")
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make netlists")
    fingers = {side: [] for side in SIDES}
    for line in path.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and words[0][0] in "xX" and words[2] in fingers:
            fingers[words[2]].append((words[0].lower(), words[-1].lower()))
    empty = [side for side, found in fingers.items() if not found]
    if empty:
        raise CheckError(f"{path} has no finger with its gate on {', '.join(empty)}")
    return fingers


def gm1_bench(fingers):
    """The op bench's setup in phase 1, printing the gm of every M1 finger."""
    includes = benches.INCLUDE.findall(read_bench("op"))
    lines = ["telescopic_ota gm of each input finger in phase 1", *(f".include {path}" for path in includes),
             ".control", "op"]
    for side in SIDES:
        for name, model in fingers[side]:
            lines += [f"let gm = @m.xdut.xinput_pair.{name}.m{model}[gm]", f'echo "gm_{side} = $&gm"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def logical_lines(text):
    """Lines with their continuations joined, without comments, blank lines or .control blocks."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def offset_deck(corner=OFFSET_CORNER, vdd=1.8, samples=OFFSET_SAMPLES):
    """The offset bench with its DUT, servo and feedback in a subcircuit of ours, placed once for each sample.

    Each copy is its own line without m=, since the kit draws mismatch for each instance.
    """
    # The header's mc_mm_switch=0 gives way to the bench's own .param mc_mm_switch=1 further down.
    # Copies that drew no mismatch would all print one offset, which offset_sigma_mv refuses.
    title, *rest = benches.deck(read_bench("offset"), corner, vdd).splitlines()
    shared, inside, nodesets = [], [], []
    for line in logical_lines("\n".join(rest)):
        card = line.split()[0].lower()
        if card == ".end":
            continue
        if card == ".nodeset":
            nodesets.append(line)
        elif card in (".param", ".include", ".option", ".options", ".temp") or card in SHARED_SOURCES:
            shared.append(line)
        elif card.startswith("."):
            raise CheckError(f"the offset bench holds {line!r}, which the copies can't take")
        else:
            inside.append(line)

    ports = list(dict.fromkeys(node for line in shared if line.split()[0].lower() in SHARED_SOURCES
                               for node in line.split()[1:3] if node != "0"))
    copies = [f"xsample{number}" for number in range(1, samples + 1)]
    lines = [f"{title}, {samples} copies", *shared, f".subckt offset_copy {' '.join(ports)}", *inside,
             ".ends offset_copy"]
    lines += [f"{copy} {' '.join(ports)} offset_copy" for copy in copies]
    lines += [PROBE.sub(lambda match: f"v({copy}.{match.group(1)})", line) for copy in copies for line in nodesets]
    lines += [".control", "op"]
    for copy in copies:
        lines += [f"let vos_mv = (v({copy}.outp) - v({copy}.outn)) * 1e3", 'echo "vos_mv = $&vos_mv"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_bench(name):
    path = benches.BENCHES / f"{name}.sp"
    if not path.is_file():
        raise CheckError(f"the bench {path} is missing")
    return path.read_text()


def bench_deck(corner, run, fingers):
    """The deck of one run at one corner: gm1, offset, or a bench of benches/ by name."""
    known = benches.corners()
    if corner not in known:
        raise CheckError(f"the specification has no corner {corner}")
    vdd = known[corner]["vdd"]
    if run == "offset":
        return offset_deck(corner, vdd)
    if run == "gm1":
        return benches.deck(gm1_bench(fingers), corner, vdd)
    return benches.deck(read_bench(run), corner, vdd)


def all_decks(fingers):
    """{(corner, run): deck}, the longest runs first: the offset copies, then the step bench."""
    names = [(OFFSET_CORNER, "offset"), *((corner, "step") for corner in CORNERS)]
    names += [(corner, run) for corner in CORNERS for run in ("gm1", *BENCH_RUNS) if run != "step"]
    return {name: bench_deck(*name, fingers) for name in names}


# runs

def run_one(deck_text, folder):
    benches.run(deck_text, folder)
    output = Path(folder) / "ngspice.out"
    if not output.is_file():
        raise CheckError(f"{output} is missing after the run")
    return output.read_text(errors="replace")


def run_all(decks, folder=RUNS, jobs=None):
    """Each deck in its own folder, at most `jobs` at a time; the output text or the error of each."""
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = {(corner, run): pool.submit(run_one, text, Path(folder) / corner / run)
                   for (corner, run), text in decks.items()}
    outputs = {}
    for name, future in started.items():
        try:
            outputs[name] = future.result()
        except (benches.BenchError, CheckError) as error:
            outputs[name] = error
    return outputs


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "predicted", "measured", "ratio_or_db", "result"])
        writer.writerows(row.cells() for row in rows)


def report(rows):
    lines = [f"{'corner':<10} {'figure':<18} {'predicted':>10} {'measured':>10} {'ratio':>9}  result"]
    for row in rows:
        corner, key, predicted, measured, deviation, result = row.cells()
        lines.append(f"{corner:<10} {key:<18} {predicted:>10} {measured:>10} {deviation:>9}  {result}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at a time, one thread each")
    parser.add_argument("--sizing", type=Path, default=SIZING)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j needs at least 1")

    # the benches and netlists of this checkout, whichever copy of arcgm makes the predictions
    benches.use_checkout(ROOT)
    print(f"compare: predictions of arcgm in {Path(size.__file__).resolve().parent}")
    try:
        predicted = predictions(arguments.sizing)
        differing = stale(written_predictions(_sizing_tables(arguments.sizing), arguments.sizing), predicted)
        for line in differing:
            print(f"compare: FAIL {line}")
        fingers = input_fingers()
        decks = all_decks(fingers)
    except (benches.BenchError, CheckError) as error:
        print(f"compare: FAIL {error}")
        return 1
    try:
        area = gds_area_um2()
    except CheckError as error:
        area = Reason(error)

    outputs = run_all(decks, RUNS, arguments.jobs)
    rows = judge_all(predicted, measure(outputs, fingers, area))
    for line in report(rows):
        print(f"compare: {line}")
    write_table(rows, RUNS / TABLE)
    print(verdict(rows) if not differing else f"compare: FAIL ({len(differing)} figures of the sizing file "
          "differ from the package's predictions)")
    return 0 if all(row.passed for row in rows) and not differing else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Phase margin of the loop bench against the loaded open-loop response of telescopic_ota."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arcgm import benches

ROOT = Path(__file__).resolve().parent.parent
LOOP_BENCH = ROOT / "benches" / "loop.sp"
RUNS = ROOT / "build" / "checks" / "loop_margin"
PHASES = (1, 2)
TOLERANCE_DEG = 5.0
LEAST_POINTS = 20

# The break is at the inputs, through 1 GH and 1 F as in the ac bench. We copy the input gates onto
# the outputs, since with a feedback factor of 1 the outputs carry them. The copied cascodes take the
# DUT's vcasn and tail, and their drains follow the outputs, so the copy's xp and xn move as the DUT's
# do in the closed loop and its gate current is the one that the outputs carry there.
OPEN_LOOP = """telescopic_ota open-loop differential response with the input gates copied onto the outputs
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice

* copy of the input gates
Vgatep gatep outp {vicm-vocm}
Vgaten gaten outn {vicm-vocm}
Btail copy_tail 0 V=v(xdut.tail)
Edrainp copy_outp 0 outp 0 1
Edrainn copy_outn 0 outn 0 1
Xgates gatep gaten copy_xp copy_xn copy_tail 0 input_pair
Xcascodes copy_xp copy_xn copy_outp copy_outn xdut.vcasn 0 ncascode_array

.control
foreach phase 1 2
  alterparam phase=$phase
  reset
  ac dec 100 1 10G
  let loop_gain = -(v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata open_loop_{$phase}.txt loop_gain
  destroy all
end
.endc
.end
"""


class CheckError(RuntimeError):
    pass


@dataclass
class Margin:
    pm_deg: float
    ugf_hz: float


@dataclass
class Row:
    phase: int
    bench_deg: float
    open_loop: Margin | None
    problem: str = ""

    @property
    def difference_deg(self):
        return None if self.open_loop is None else self.bench_deg - self.open_loop.pm_deg


@dataclass
class Verdict:
    rows: list
    tolerance_deg: float

    @property
    def passed(self):
        return bool(self.rows) and all(not row.problem for row in self.rows)

    def lines(self):
        lines = [f"{'phase':>5} {'bench_deg':>9} {'open_deg':>9} {'diff_deg':>8} {'ugf_mhz':>8}  result"]
        for row in self.rows:
            if row.open_loop is None:
                lines.append(f"{row.phase:>5} {row.bench_deg:>9.3f} {'-':>9} {'-':>8} {'-':>8}  FAIL {row.problem}")
                continue
            result = f"FAIL {row.problem}" if row.problem else "pass"
            lines.append(f"{row.phase:>5} {row.bench_deg:>9.3f} {row.open_loop.pm_deg:>9.3f} "
                         f"{row.difference_deg:>+8.3f} {row.open_loop.ugf_hz / 1e6:>8.2f}  {result}")
        return lines


def phase_margin(frequencies, gains):
    """Phase margin and crossing of a loop gain that is positive at its lowest frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < LEAST_POINTS:
        raise CheckError(f"the response needs at least {LEAST_POINTS} points of frequency and gain alike")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise CheckError("the response holds a value that is not finite")
    if np.any(gains == 0):
        raise CheckError("the response holds a gain of zero")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise CheckError("the frequencies are not positive and rising")
    if gains[0].real <= 1:
        raise CheckError(f"the loop gain at {frequencies[0]:g} Hz is {gains[0]:.4g}, not a negative feedback "
                         "loop above unity")

    magnitude = np.abs(gains)
    if magnitude[-1] >= 1:
        raise CheckError(f"the loop gain is still {magnitude[-1]:.4g} at {frequencies[-1]:g} Hz")
    above = np.nonzero(magnitude >= 1)[0][-1]
    low, high = above, above + 1

    # crossing on log scales, phase unwrapped from the lowest frequency
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    ugf_hz = math.exp(math.log(frequencies[low]) + share * math.log(frequencies[high] / frequencies[low]))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    phase_deg = phase[low] + share * (phase[high] - phase[low])
    if phase_deg > 0:
        raise CheckError(f"the loop gain leads by {phase_deg:.1f} deg at its crossing")
    return Margin(pm_deg=180 + phase_deg, ugf_hz=ugf_hz)


def compare(bench_margins, responses, tolerance=TOLERANCE_DEG):
    """The loop bench's margin in each phase against the one of the open-loop response (frequencies, gains)."""
    if len(bench_margins) != len(PHASES) or len(responses) != len(PHASES):
        raise CheckError(f"{len(bench_margins)} bench margins and {len(responses)} responses for "
                         f"{len(PHASES)} phases")
    rows = []
    for phase, bench_deg, (frequencies, gains) in zip(PHASES, bench_margins, responses):
        try:
            margin = phase_margin(frequencies, gains)
        except CheckError as error:
            rows.append(Row(phase, bench_deg, None, str(error)))
            continue
        row = Row(phase, bench_deg, margin)
        if not math.isfinite(bench_deg):
            row.problem = "the bench margin is not finite"
        elif abs(row.difference_deg) > tolerance:
            row.problem = f"{abs(row.difference_deg):.3f} deg apart, more than {tolerance:g}"
        rows.append(row)
    return Verdict(rows, tolerance)


def bench_margins(values):
    """The pm_deg values that the loop bench printed, one for each phase."""
    found = [value for name, value in values if name == "pm_deg"]
    if len(found) != len(PHASES):
        raise CheckError(f"the loop bench printed {len(found)} pm_deg values for {len(PHASES)} phases")
    if not all(math.isfinite(value) for value in found):
        raise CheckError(f"the loop bench printed pm_deg values that are not finite: {found}")
    return found


def read_response(path):
    """Frequencies and complex gains from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(numbers) != 3:
            raise CheckError(f"{path}:{number}: {len(numbers)} columns, not frequency, real and imaginary")
        rows.append(numbers)
    if not rows:
        raise CheckError(f"{path} holds no response")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def run(corner="typical", folder=RUNS):
    """Both decks at one corner; the loop bench's printed values and the verdict."""
    if not LOOP_BENCH.is_file():
        raise CheckError(f"the loop bench {LOOP_BENCH} is missing")
    loop_deck = benches.deck(LOOP_BENCH.read_text(), corner)
    open_deck = benches.deck(OPEN_LOOP, corner)
    open_folder = Path(folder) / corner / "open_loop"

    # two ngspice runs side by side, each on its one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        loop_run = pool.submit(benches.run, loop_deck, Path(folder) / corner / "loop")
        open_run = pool.submit(benches.run, open_deck, open_folder)
        loop_values = loop_run.result()
        open_run.result()
    responses = [read_response(open_folder / f"open_loop_{phase}.txt") for phase in PHASES]
    return loop_values, compare(bench_margins(loop_values), responses)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=list(benches.corners()))
    arguments = parser.parse_args(argv)
    try:
        loop_values, verdict = run(arguments.corner)
    except (benches.BenchError, CheckError) as error:
        print(f"loop_margin: FAIL {arguments.corner}: {error}")
        return 1
    ugfs = [value for name, value in loop_values if name == "ugf_mhz"]
    print(f"loop_margin: {arguments.corner}, loop bench ugf_mhz {', '.join(f'{value:.2f}' for value in ugfs)}")
    for line in verdict.lines():
        print(f"loop_margin: {line}")
    print(f"loop_margin: {'PASS' if verdict.passed else 'FAIL'} {arguments.corner}, "
          f"within {verdict.tolerance_deg:g} deg")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

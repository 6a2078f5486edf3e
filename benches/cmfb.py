#!/usr/bin/env python3
"""Common-mode loop of telescopic_ota through a Middlebrook probe at the M4 gates, in each clock phase."""

import cmath
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cmfb_probe  # noqa: E402
from arcgm import benches  # noqa: E402

PHASES = (1, 2)
SWEEP = "dec 50 1 10G"

# Below some 10 Hz the gain falls and its phase leads, from the 1e-12 S of gmin that ngspice puts
# across each switch junction on cmfb. At 100 Hz less than 2 degrees of that is left, and the output
# pole is still two decades away.
LOW_FREQUENCY = 100.0
INCLUDES = ("build/netlist/telescopic_ota.operating_point.spice", "benches/dut.spice",
            "benches/static_clocks.spice", "benches/dc_loop.spice", "benches/cmfb_loop.spice")

# The servo's B source has a gain of 1e3 on the output common mode, so through 1 GH it still carries
# 25 times the current of Cc into cmfb at 100 Hz, with the opposite sign. We raise the inductor for the
# AC runs only. The operating point sees it as a short whatever its value.
SERVO_AC_HENRY = 1e15


class MeasureError(Exception):
    pass


def deck(header, netlist):
    """The loop deck: two AC runs a phase, a voltage injection and then a current injection."""
    includes = [Path(header), Path(netlist)] + [ROOT / path for path in INCLUDES]
    lines = ["telescopic_ota common-mode loop gain at the M4 gates in each clock phase"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for phase in PHASES:
        lines += [f"alterparam phase={phase}", "reset", "alter vid acmag=0", f"alter lservo {SERVO_AC_HENRY:g}",
                  "alter vprobe acmag=1", "alter iprobe acmag=0", f"ac {SWEEP}",
                  f"wrdata voltage_{phase}.txt v(xdut.cmfb) v(xdut.cmfb_gate)",
                  "alter vprobe acmag=0", "alter iprobe acmag=1", f"ac {SWEEP}",
                  f"wrdata current_{phase}.txt i(vprobe)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def complex_columns(path, count):
    """Frequencies and `count` complex vectors from a wrdata file with one scale column."""
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    frequencies, vectors = [], [[] for _ in range(count)]
    for number, row in enumerate(rows[1:], 2):
        try:
            fields = [float(field) for field in row.split()]
        except ValueError as error:
            raise MeasureError(f"{path.name} line {number}: {error}") from error
        if len(fields) != 1 + 2 * count:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} columns, not {1 + 2 * count}")
        frequencies.append(fields[0])
        for index in range(count):
            vectors[index].append(complex(fields[1 + 2 * index], fields[2 + 2 * index]))
    if len(frequencies) < 2:
        raise MeasureError(f"{path.name} holds no sweep")
    return frequencies, vectors


def middlebrook(returned, forward, probe_current):
    """Loop gain from the voltage ratio of the first run and the current ratio of the second."""
    voltage_ratio = -returned / forward
    current_ratio = -(1 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrapped_degrees(gains):
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def at(frequencies, values, frequency):
    """A value interpolated on a log frequency axis."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasureError(f"{frequency:g} Hz is outside the sweep")


def figures(frequencies, gains):
    """Phase margin, gain and its phase at LOW_FREQUENCY, and the unity-gain frequency of one loop gain."""
    if not all(abs(gain) > 0 for gain in gains):
        raise MeasureError("the loop gain is zero or not a number at some frequency")
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_degrees(gains)
    gain_db = at(frequencies, magnitudes, LOW_FREQUENCY)
    gain_deg = at(frequencies, phases, LOW_FREQUENCY)
    if abs(gain_deg) > 90:
        raise MeasureError(f"the loop gain has a phase of {gain_deg:.1f} deg at {LOW_FREQUENCY:g} Hz, "
                           "so the common-mode loop is positive feedback there")
    if gain_db <= 0:
        raise MeasureError(f"the loop gain is {gain_db:.2f} dB at {LOW_FREQUENCY:g} Hz, "
                           "so it has no unity-gain frequency")
    start = next(index for index, frequency in enumerate(frequencies) if frequency >= LOW_FREQUENCY)
    for index in range(start, len(frequencies) - 1):
        if magnitudes[index] >= 0 > magnitudes[index + 1]:
            share = magnitudes[index] / (magnitudes[index] - magnitudes[index + 1])
            ugf = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return {"pm_deg": 180 + phase, "gain_db": gain_db, "gain_deg": gain_deg, "ugf_mhz": ugf / 1e6}
    raise MeasureError("the loop gain never falls through 0 dB in the sweep")


def measure(header, netlist, folder):
    """Figures of each phase, probing the netlist file and running ngspice under folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = cmfb_probe.probe(Path(netlist).read_text())
    probed = folder / "cells_probed.spice"
    probed.write_text(text)
    run = folder / "loop"
    benches.run(deck(header, probed), run)
    results = []
    for phase in PHASES:
        frequencies, (returned, forward) = complex_columns(run / f"voltage_{phase}.txt", 2)
        current_frequencies, (current,) = complex_columns(run / f"current_{phase}.txt", 1)
        if current_frequencies != frequencies:
            raise MeasureError(f"the two runs of phase {phase} have different frequencies")
        try:
            gains = [middlebrook(*point) for point in zip(returned, forward, current)]
        except ZeroDivisionError:
            raise MeasureError(f"phase {phase}: a probe voltage or current of zero") from None
        results.append(figures(frequencies, gains))
    return results


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        print(f"cmfb: {', '.join(missing)} not set, which signoff sets", file=sys.stderr)
        return 2
    try:
        results = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (OSError, cmfb_probe.ProbeError, benches.BenchError, MeasureError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    for result in results:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

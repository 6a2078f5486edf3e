"""Random mismatch of the CMFB capacitors on cap_mim_m3_1, from the kit's mismatch formula and from ngspice.

The hand figures take the kit's numbers from the model files that the tt_mm section of the combined
library includes. The deck holds many independent units at tt_mm, each on its own AC source, and reads
each unit's capacitance from its current at one frequency. Cc and Cs pairs are formed from those units.
Run from the checkout:  .venv/bin/python studies/mim_mismatch.py > studies/mim_mismatch.txt
"""

import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from arcgm import sizing
from arcgm.lut import decks, ngspice
from arcgm.lut.grid import LutError

CORNER = "tt_mm"
TEMPERATURE = 27
SEED = 1
UNITS = 2000
FREQUENCY_HZ = 1e6
MEAN_LIMIT = 0.005
MULTIPLIERS = {"mult4": "mult=4", "m4": "m=4"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# the hand figures below hold only while the subcircuit still has this form
MODEL_TEXT = (
    ".param  wc = {w+sw_cap_mim_dw*1e6}",
    "+ lc = {l+sw_cap_mim_dw*1e6}",
    "carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}",
    "c1 c0  c1 c = {carea}",
)


# kit numbers

def kit_value(text, name, corner_factor=0.0):
    pattern = rf"^(?:\.param|\+)\s+{name}\s*=\s*\{{?({NUMBER})(?:\+corner_factor\*({NUMBER}))?"
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise LutError(f"{name} is not where the kit's model files should hold it")
    return float(match[1]) + corner_factor * float(match[2] or 0.0)


def kit_numbers(library):
    whole = library.read_text()
    section = re.search(rf"^\.lib {CORNER}\n(.*?)^\.endl {CORNER}$", whole, re.MULTILINE | re.DOTALL)
    if section is None:
        raise LutError(f"{library} has no {CORNER} section")
    section = section[1]
    capacitor_file = re.search(r"^\.include (continuous/parameters_cap_\w+\.spice)$", section, re.MULTILINE)
    if capacitor_file is None:
        raise LutError(f"the {CORNER} section of {library} includes no capacitor parameters")
    model = (library.parent / "continuous" / "models_capacitors.spice").read_text()
    subcircuit = model.split(".subckt  sky130_fd_pr__cap_mim_m3_1 ")[-1].split(".ends")[0]
    missing = [line for line in MODEL_TEXT if line not in subcircuit]
    if missing:
        raise LutError(f"the kit's cap_mim_m3_1 no longer reads as expected: {missing[0]!r}")
    numbers = {name: kit_value(section, name) for name in ("MC_MM_SWITCH", "mismatch_factor", "corner_factor")}
    parameters = (library.parent / capacitor_file[1]).read_text()
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        numbers[name] = kit_value(parameters, name, numbers["corner_factor"])
    numbers["sw_mm_cmim"] = kit_value((library.parent / "continuous" / "models_global.spice").read_text(), "sw_mm_cmim")
    return numbers, capacitor_file[1]


def hand_sigma(kit, side_um):
    area = (side_um + kit["sw_cap_mim_dw"] * 1e6) ** 2
    return kit["mismatch_factor"] * kit["MC_MM_SWITCH"] * kit["sw_mm_cmim"] / math.sqrt(area)


# the deck and its output

def deck(library, side_um):
    shape = f"W={side_um:g} L={side_um:g}"
    names = [str(index) for index in range(UNITS)] + list(MULTIPLIERS)
    lines = [f"* {UNITS} cap_mim_m3_1 units at {CORNER}, {TEMPERATURE} C, seed {SEED}",
             "* Written by studies/mim_mismatch.py.", "",
             "* The seed must be set here, as an rndseed in .spiceinit does not reach the kit's AGAUSS draws.",
             f".option seed={SEED}", f'.lib "{library}" {CORNER}', f".temp {TEMPERATURE}", ""]
    for name in names:
        lines += [f"v{name} t{name} 0 dc 0 ac 1",
                  f"x{name} t{name} 0 sky130_fd_pr__cap_mim_m3_1 {shape} {MULTIPLIERS.get(name, '')}".rstrip()]
    lines += ["", ".control", "set numdgt=10", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for name in names:
        lines += [f"let cap_{name} = -imag(i(v{name})) / (2 * pi * {FREQUENCY_HZ:g})", f"print cap_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text):
    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary) / "mim_mismatch"
        try:
            ngspice.run(text, folder)
        except LutError as error:
            log = folder / ngspice.LOG
            tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else []
            raise LutError("\n".join([str(error), *tail])) from None
        return (folder / ngspice.LOG).read_text(errors="replace")


def capacitances(log_text):
    values = {}
    for line in log_text.splitlines():
        if not line.startswith("cap_"):
            continue
        match = re.fullmatch(rf"cap_(\w+) = ({NUMBER})", line.strip())
        if match is None:
            raise LutError(f"ngspice printed a line that can't be read: {line!r}")
        values[match[1]] = float(match[2])
    missing = [name for name in [*map(str, range(UNITS)), *MULTIPLIERS] if name not in values]
    if missing:
        raise LutError(f"ngspice printed no capacitance for {len(missing)} units, the first is {missing[0]}")
    return np.array([values[str(index)] for index in range(UNITS)]), {name: values[name] for name in MULTIPLIERS}


# figures

def split_sigma(units, per_side):
    sides = units.reshape(-1, 2, per_side).sum(axis=2)
    return np.std((sides[:, 0] - sides[:, 1]) / sides.mean(axis=1), ddof=1), len(sides)


def row(label, hand, simulated, samples):
    error = 1 / math.sqrt(2 * (samples - 1))
    ratio = simulated / hand
    print(f"{label:24s} {hand:8.4%} {simulated:10.4%} {ratio:9.3f} {samples:8d} {error:9.1%} "
          f"{(ratio - 1) / error:+8.2f}")


def report(kit, capacitor_file, array, units, multiplied):
    unit_sigma = hand_sigma(kit, array.side_um)
    mean = units.mean()
    offset = mean / (array.unit_ff * 1e-15) - 1
    print("# written by studies/mim_mismatch.py from one ngspice deck of cap_mim_m3_1 units")
    print(f"kit at {CORNER}: sw_cap_mim_ca {kit['sw_cap_mim_ca'] * 1e15:g} fF/um2 and sw_cap_mim_dw "
          f"{kit['sw_cap_mim_dw'] * 1e6:g} um ({capacitor_file}), sw_mm_cmim {kit['sw_mm_cmim']:g} um "
          f"(models_global.spice), mismatch_factor {kit['mismatch_factor']:g}, MC_MM_SWITCH {kit['MC_MM_SWITCH']:g}")
    print(f"unit: side {array.side_um:g} um, sigma = sw_mm_cmim / sqrt(wc lc mult) with wc = lc = "
          f"{array.side_um + kit['sw_cap_mim_dw'] * 1e6:g} um and mult = 1")
    print(f"Cc {array.cc_units} units and Cs {array.cs_units} units a side, e = (C_p - C_n) / C with C the mean of the "
          f"two sides, sigma(e) = sqrt(2 / units) * unit sigma from the formula")
    print(f"deck: {UNITS} units, each on its own 1 V AC source, C = -Im(I) / (2 pi f) at {FREQUENCY_HZ / 1e6:g} MHz, "
          f"seed {SEED}, {TEMPERATURE} C, one thread")
    print(f"simulated pairs: the {UNITS} units in consecutive groups, no unit twice in one figure")
    print("std err of a sigma from n samples is taken as 1 / sqrt(2 (n - 1)), z = (sim/hand - 1) / std err")
    print()
    print(f"{'':24s} {'hand':>8s} {'simulated':>10s} {'sim/hand':>9s} {'samples':>8s} {'std err':>9s} {'z':>8s}")
    row("unit relative sigma", unit_sigma, np.std(units, ddof=1) / mean, UNITS)
    for label, per_side in (("Cc", array.cc_units), ("Cs", array.cs_units)):
        sigma, pairs = split_sigma(units, per_side)
        row(f"sigma(e) {label}, {per_side} a side", math.sqrt(2 / per_side) * unit_sigma, sigma, pairs)
    print()
    print(f"unit mean {mean * 1e15:.4f} fF against {array.unit_ff:.4f} fF from "
          f"{sizing.MIM_AREA_FF:g} fF/um2 * (side + {sizing.MIM_WIDTH_BIAS:g} um)^2: "
          f"{offset:+.3%} (limit {MEAN_LIMIT:.1%}), {'pass' if abs(offset) <= MEAN_LIMIT else 'FAIL'}")
    # mult only divides the kit's mismatch term and leaves one unit's capacitance, while m multiplies
    # the capacitance and keeps the single draw of the instance
    for name, value in multiplied.items():
        print(f"one unit with {MULTIPLIERS[name]}: {value * 1e15:.3f} fF, {value / mean:.3f} times the unit mean")
    return abs(offset) <= MEAN_LIMIT


def main():
    try:
        library = decks.model_library()
        array = sizing.capacitors(sizing.load())
        kit, capacitor_file = kit_numbers(library)
        units, multiplied = capacitances(simulate(deck(library, array.side_um)))
    except (LutError, sizing.SizingError, OSError) as error:
        print(f"mim_mismatch: {error}", file=sys.stderr)
        return 1
    return 0 if report(kit, capacitor_file, array, units, multiplied) else 1


if __name__ == "__main__":
    raise SystemExit(main())

"""Matching of the two halves of the CMFB sense capacitors, from extracted cmfb_caps netlists.

The SC CMFB senses cmfb = (C_p outp + C_n outn) / (C_p + C_n), so a relative difference e between
the halves reads a differential output Vd as a common-mode error of about e * Vd / 4. In phase 1 the
halves are Cc alone, and in phase 2 Cs is switched across Cc (csp_top to outp, csp_bottom to cmfb).
Run after signoff extract:  python3 studies/cmfb_matching.py LABEL=NETLIST ... > studies/cmfb_matching.txt
"""

import re
import sys
from pathlib import Path

SWING_VPP = 1.0            # the specification's swing row
BUDGET_MV = 1.0            # share of the 10 mV cm_error row given to capacitor mismatch
PHASES = {
    "phase 1": {"cmfb": {"cmfb"}, "outp": {"outp"}, "outn": {"outn"}},
    "phase 2": {"cmfb": {"cmfb", "csp_bottom", "csn_bottom"}, "outp": {"outp", "csp_top"}, "outn": {"outn", "csn_top"}},
}
UNIT = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+l=(\d+\.?\d*)\s+w=(\d+\.?\d*)$")
WIRING = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([\d.]+(?:e[+-]?\d+)?)$")


def read(path):
    """Device capacitance at 2.0 fF/um2 on the drawn side plus 0.15 um, and wiring capacitance, by net pair.

    Every line must be read: a unit, a wiring capacitor, the substrate resistors that signoff adds,
    or the one .subckt and its .ends. Anything else stops the study, a wire resistor too, because a
    net split into pieces would hide a unit from the sums.
    """
    devices, wiring = {}, {}
    cells = 0
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from error
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip().lower()
        if not line or line.startswith("*") or line.startswith(".ends"):
            continue
        if line.startswith("r") and "untied_substrate" in line.split()[1:3]:
            continue
        if line.startswith(".subckt"):
            cells += 1
            if cells > 1:
                raise SystemExit(f"{path}:{number}: a second .subckt")
            continue
        unit, stray = UNIT.match(line), WIRING.match(line)
        if unit:
            top, bottom, length, width = unit.groups()
            add(devices, top, bottom, 2.0e-15 * (float(length) + 0.15) * (float(width) + 0.15))
        elif stray:
            top, bottom, value = stray.groups()
            add(wiring, top, bottom, float(value))
        else:
            raise SystemExit(f"{path}:{number}: unread line {raw!r}")
    if not devices or not wiring:
        raise SystemExit(f"{path}: no capacitor or no wiring capacitance found")
    return devices, wiring


def add(pairs, a, b, farads):
    key = frozenset((a, b))
    pairs[key] = pairs.get(key, 0.0) + farads


def between(pairs, ours, theirs):
    """Capacitance from one group of nets to another, leaving out what lies inside the first."""
    return sum(value for key, value in pairs.items() if len(key) == 2 and key & ours and key & theirs and not key <= ours)


def report(label, devices, wiring):
    lines = []
    for phase, groups in PHASES.items():
        total = {side: between(devices, groups["cmfb"], groups[side]) + between(wiring, groups["cmfb"], groups[side])
                 for side in ("outp", "outn")}
        stray = {side: between(wiring, groups["cmfb"], groups[side]) for side in ("outp", "outn")}
        if min(total.values()) <= 0:
            raise SystemExit(f"{label}: no capacitance from cmfb to outp or outn in {phase}")
        e = (total["outp"] - total["outn"]) / ((total["outp"] + total["outn"]) / 2)
        lines.append(f"{label:14s} {phase}  cmfb to outp {total['outp'] * 1e15:7.3f} fF, to outn {total['outn'] * 1e15:7.3f} fF"
                     f"  (wiring {stray['outp'] * 1e15:.3f} and {stray['outn'] * 1e15:.3f} fF)  e {e:+.3%}"
                     f"  error at full swing {abs(e) * SWING_VPP / 2 / 4 * 1e3:.3f} mV")
    return lines


def main(argv):
    if len(argv) < 2 or any("=" not in arg for arg in argv[1:]):
        raise SystemExit("usage: cmfb_matching.py LABEL=NETLIST ...")
    tolerated = 4 * BUDGET_MV * 1e-3 / (SWING_VPP / 2)
    lines = ["# written by studies/cmfb_matching.py from extracted cmfb_caps netlists",
             f"tolerated e: {tolerated:.2%}, for {BUDGET_MV:g} mV of common-mode error at Vd = {SWING_VPP / 2:g} V "
             f"(the {SWING_VPP:g} Vpp swing row), from error = e * Vd / 4"]
    for arg in argv[1:]:
        label, path = arg.split("=", 1)
        lines += report(label, *read(path))
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

STUDY = ROOT / "studies" / "cmfb_matching.py"
MATCHING = CASES / "cmfb_matching"


def study(*cases):
    arguments = [f"{case}={MATCHING / case}.spice" for case in cases]
    return subprocess.run([sys.executable, str(STUDY), *arguments], capture_output=True, text=True, timeout=60)


def mismatch(output, label, phase):
    line = next(line for line in output.splitlines() if line.startswith(label + " ") and phase in line)
    return float(re.search(r" e ([+-][\d.]+)%", line).group(1))


# by hand: 12.5 fF a unit, 0.25 fF more on outp, so e = 0.25 / 12.625 in phase 1 and 0.25 / 25.125 with Cs in phase 2
@pytest.mark.parametrize("case, sign", [("outp_heavy", 1), ("outn_heavy", -1), ("outp_heavy_spelled", 1)])
def test_mismatch_against_a_hand_calculation(case, sign):
    result = study(case)
    assert result.returncode == 0, result.stderr
    assert mismatch(result.stdout, case, "phase 1") == pytest.approx(sign * 100 * 0.25 / 12.625, abs=0.001)
    assert mismatch(result.stdout, case, "phase 2") == pytest.approx(sign * 100 * 0.25 / 25.125, abs=0.001)


def test_both_orders_give_each_its_own_figure():
    forward, backward = study("outp_heavy", "outn_heavy"), study("outn_heavy", "outp_heavy")
    for result in (forward, backward):
        assert mismatch(result.stdout, "outp_heavy", "phase 1") > 0 > mismatch(result.stdout, "outn_heavy", "phase 1")


@pytest.mark.parametrize("case, words", [
    ("unit_multiplier", "unread line"),
    ("exponent_width", "unread line"),
    ("wire_resistor", "unread line"),
    ("second_cell", "a second .subckt"),
    ("no_cmfb_nets", "no capacitance from cmfb"),
    ("missing", "No such file"),
])
def test_a_netlist_it_cannot_read_stops_the_study(case, words):
    result = study(case)
    assert result.returncode != 0
    assert words in result.stderr and "Traceback" not in result.stderr
    assert result.stdout == ""

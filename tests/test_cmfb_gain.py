import cmath
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "checks"))

import cmfb  # noqa: E402
import cmfb_gain  # noqa: E402

CHECK = ROOT / "checks" / "cmfb_gain.py"
BENCH = ROOT / "benches" / "cmfb.py"
CMFB = CASES / "cmfb"


def check(*arguments):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)], capture_output=True, text=True,
                            timeout=600)
    return result.returncode, result.stdout.splitlines()


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The check run in full at typical: the operating point and the bench, each in ngspice."""
    folder = tmp_path_factory.mktemp("cmfb_gain")
    status, lines = check("--corner", "typical", "--folder", folder)
    return folder, status, lines


@pytest.fixture(scope="module")
def hand(typical):
    folder, _, _ = typical
    operating_points = cmfb_gain.by_phase(cmfb_gain.parse((folder / "op.txt").read_text(), "op"), "op")
    return [cmfb_gain.hand_gain_db(op, phase) for op, phase in zip(operating_points, cmfb_gain.PHASES)]


def bench_file(path, gains, phases=(0.5, 1.5)):
    path.write_text("".join(f"pm_deg = 80\ngain_db = {gain!r}\ngain_deg = {phase!r}\nugf_mhz = 40\n"
                            for gain, phase in zip(gains, phases)))
    return path


# the real comparison

def test_the_bench_meets_the_hand_calculation_at_typical(typical):
    _, status, lines = typical
    assert status == 0, lines
    assert lines[-1] == "cmfb_gain: PASS typical"
    for phase in (1, 2):
        line = next(line for line in lines if line.startswith(f"phase {phase}: bench"))
        bench, hand = map(float, re.findall(r"(-?[\d.]+) dB", line))
        assert abs(bench - hand) < 0.5 and bench > 55


# the tolerance, each way and in each phase

@pytest.mark.parametrize("offset, status", [(2.01, 1), (-2.01, 1), (1.99, 0), (-1.99, 0)])
@pytest.mark.parametrize("phase", [0, 1])
def test_a_gain_just_past_the_tolerance_fails(typical, hand, tmp_path, offset, status, phase):
    folder, _, _ = typical
    gains = [value + (offset if index == phase else 0.0) for index, value in enumerate(hand)]
    found, lines = check("--op", folder / "op.txt", "--bench", bench_file(tmp_path / "bench.txt", gains))
    assert found == status, lines
    if status:
        assert f"phase {phase + 1}: the bench is {offset:+.2f} dB off the hand calculation, more than 2.0 dB" in lines


# the sign

@pytest.mark.parametrize("phases", [(180.0, 1.5), (0.5, -179.0), (91.0, 0.5)])
def test_a_loop_gain_of_the_wrong_sign_fails(typical, hand, tmp_path, phases):
    folder, _, _ = typical
    found, lines = check("--op", folder / "op.txt", "--bench", bench_file(tmp_path / "bench.txt", hand, phases))
    assert found == 1, lines
    assert any("so it is not negative feedback" in line for line in lines)


def single_pole_pair(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def sweep():
    return [10 ** (index / 50) for index in range(0, 501)]


def test_the_bench_refuses_a_positive_feedback_loop():
    frequencies = sweep()
    gains = single_pole_pair(frequencies, 1000.0, 1e4, 1e8)
    with pytest.raises(cmfb.MeasureError, match="positive feedback"):
        cmfb.figures(frequencies, [-gain for gain in gains])


# the bench's arithmetic

def test_the_figures_of_a_two_pole_loop_against_a_hand_calculation():
    frequencies = sweep()
    result = cmfb.figures(frequencies, single_pole_pair(frequencies, 1000.0, 1e4, 1e8))

    # |T| = 1 where (1 + u)(1 + 1e-8 u) = 1e6 with u = (f / 1e4)^2, a quadratic in u
    u = (-(1 + 1e-8) + math.sqrt((1 + 1e-8) ** 2 + 4e-8 * (1e6 - 1))) / 2e-8
    ugf = 1e4 * math.sqrt(u)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.001)
    assert result["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.002)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / 1e4) + math.atan(ugf / 1e8)), abs=0.1)


def test_a_loop_that_never_falls_to_unity_is_an_error():
    frequencies = sweep()
    with pytest.raises(cmfb.MeasureError, match="never falls through 0 dB"):
        cmfb.figures(frequencies, [1000.0 + 0j for _ in frequencies])


@pytest.mark.parametrize("admittances", [(2e-6 + 3e-6j, 1e-3, 0.0, 5e-6j), (2e-6 + 3e-6j, 1e-3, -1e-7j, 5e-6j)])
def test_the_probe_formula_gives_the_return_ratio_of_a_two_port(admittances):
    y11, y12, y21, y22 = admittances

    # voltage run: v(y) - v(x) = 1 and the probe's current i leaves y and enters x
    matrix = [[y11, y12, -1], [y21, y22, 1], [-1, 1, 0]]
    returned, forward, _ = solve(matrix, [0, 0, 1])

    # current run: x and y are one node, with 1 A into x and the probe's current i from y to x
    matrix = [[y11, y12, -1], [y21, y22, 1], [-1, 1, 0]]
    _, _, current = solve(matrix, [1, 0, 0])
    expected = (y12 - y21) / (y11 + y22 + 2 * y21)
    assert cmath.isclose(cmfb.middlebrook(returned, forward, current), expected, rel_tol=1e-9)


def solve(matrix, right):
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


# inputs that must stop the check or the bench

@pytest.mark.parametrize("case, words", [
    ("bench_no_phase", "0 values of gain_deg, not one for each of 2 phases"),
    ("bench_one_phase", "1 values of gain_db, not one for each of 2 phases"),
    ("bench_garbled", "bench line 6: 'gain_db = sixty-five' is not `name = number`"),
    ("bench_error", "bench line 5"),
])
def test_a_missing_or_garbled_bench_figure_is_an_error(typical, case, words):
    folder, _, _ = typical
    status, lines = check("--op", folder / "op.txt", "--bench", CMFB / f"{case}.txt")
    assert status == 2 and lines[-1] == "cmfb_gain: ERROR"
    assert words in lines[0]


@pytest.mark.parametrize("case, words", [
    ("op_garbled", "operating point line 4: 'm1a_gds = 6.63512e-O7' is not `name = number`"),
    ("op_before_phase", "m1a_gm comes before the first phase line"),
    ("op_missing", "op_missing.txt"),
])
def test_a_missing_or_garbled_operating_point_is_an_error(case, words):
    status, lines = check("--op", CMFB / f"{case}.txt", "--bench", CMFB / "bench_one_phase.txt")
    assert status == 2 and lines[-1] == "cmfb_gain: ERROR"
    assert words in lines[0]


def test_an_operating_point_without_a_value_is_an_error(typical, tmp_path):
    folder, _, _ = typical
    text = "".join(line + "\n" for line in (folder / "op.txt").read_text().splitlines() if "m4b_cgdo" not in line)
    (tmp_path / "op.txt").write_text(text)
    status, lines = check("--op", tmp_path / "op.txt", "--bench", folder / "bench.txt")
    assert status == 2 and "phase 1 has no m4b_cgdo" in lines[0]


def test_the_bench_exits_non_zero_without_signoff_or_when_ngspice_fails(tmp_path):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=clean, timeout=60)
    assert result.returncode == 2 and "SIGNOFF_HEADER" in result.stderr

    netlist = tmp_path / "cells.spice"
    netlist.write_text((CMFB / "flat.spice").read_text())
    environment = dict(clean, SIGNOFF_HEADER=str(tmp_path / "missing.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 1 and "ngspice failed" in result.stderr and not result.stdout


def test_the_bench_exits_non_zero_on_a_netlist_without_cmfb(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CMFB / "no_cmfb.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1 and "has no net cmfb" in result.stderr and not result.stdout

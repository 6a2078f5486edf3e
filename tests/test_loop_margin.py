import importlib.util
import math
import re

import numpy as np
import pytest

from arcgm import benches
from conftest import CASES, ROOT

LOOP = CASES / "loop"
BENCH = ROOT / "benches" / "loop.sp"
BENCH_PARTS = ("telescopic_ota.operating_point.spice", "dut.spice", "static_clocks.spice")


def load_check():
    spec = importlib.util.spec_from_file_location("loop_margin", ROOT / "checks" / "loop_margin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_margin = load_check()


def hand_margin(dc_gain, first_pole_hz, second_pole_hz):
    """Crossing and phase margin of dc_gain / ((1 + s/p1) (1 + s/p2)), from the quadratic in f squared."""
    a = 1 / (first_pole_hz * second_pole_hz) ** 2
    b = 1 / first_pole_hz ** 2 + 1 / second_pole_hz ** 2
    c = 1 - dc_gain ** 2
    ugf_hz = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = math.degrees(math.atan(ugf_hz / first_pole_hz) + math.atan(ugf_hz / second_pole_hz))
    return 180 - lag, ugf_hz


def two_pole(dc_gain=4800.0, first_pole_hz=30e3, second_pole_hz=400e6):
    frequencies = np.logspace(0, 10, 1001)
    s = 2j * np.pi * frequencies
    return frequencies, dc_gain / ((1 + s / (2 * np.pi * first_pole_hz)) * (1 + s / (2 * np.pi * second_pole_hz)))


SYNTHETIC_DEG, SYNTHETIC_UGF_HZ = hand_margin(4800.0, 30e3, 400e6)


# the OTA at typical

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_margin")
    values, verdict = loop_margin.run("typical", folder)
    responses = [loop_margin.read_response(folder / "typical" / "open_loop" / f"open_loop_{phase}.txt")
                 for phase in loop_margin.PHASES]
    return values, verdict, responses


def test_the_loop_bench_agrees_with_the_loaded_open_loop_in_both_phases(typical):
    values, verdict, _ = typical
    assert verdict.passed, verdict.lines()
    assert [row.phase for row in verdict.rows] == [1, 2]
    for row in verdict.rows:
        assert abs(row.difference_deg) <= 5
        assert 10e6 < row.open_loop.ugf_hz < 1e9
    assert len(benches.figures(values, "ugf_mhz")) == 2


def test_the_ota_response_with_its_phase_sign_swapped_fails(typical):
    values, _, responses = typical
    swapped = [(frequencies, np.conj(gains)) for frequencies, gains in responses]
    verdict = loop_margin.compare(loop_margin.bench_margins(values), swapped)
    assert not verdict.passed
    assert all("leads" in row.problem for row in verdict.rows)


def test_the_ota_response_with_its_loop_gain_inverted_fails(typical):
    values, _, responses = typical
    inverted = [(frequencies, -gains) for frequencies, gains in responses]
    verdict = loop_margin.compare(loop_margin.bench_margins(values), inverted)
    assert not verdict.passed
    assert all("not a negative feedback loop" in row.problem for row in verdict.rows)


# the comparison on a known response

def test_the_margin_of_a_two_pole_response_matches_the_hand_figure():
    margin = loop_margin.phase_margin(*two_pole())
    assert margin.pm_deg == pytest.approx(SYNTHETIC_DEG, abs=0.02)
    assert margin.ugf_hz == pytest.approx(SYNTHETIC_UGF_HZ, rel=1e-3)


@pytest.mark.parametrize("offset_deg, passes", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
def test_a_difference_just_past_five_degrees_fails(offset_deg, passes):
    bench = [SYNTHETIC_DEG + offset_deg] * 2
    verdict = loop_margin.compare(bench, [two_pole(), two_pole()])
    assert verdict.passed is passes, verdict.lines()


@pytest.mark.parametrize("bench", [[SYNTHETIC_DEG + 6, SYNTHETIC_DEG], [SYNTHETIC_DEG, SYNTHETIC_DEG + 6]])
def test_one_phase_out_of_tolerance_fails_in_either_order(bench):
    verdict = loop_margin.compare(bench, [two_pole(), two_pole()])
    assert not verdict.passed
    assert [bool(row.problem) for row in verdict.rows] == [value != SYNTHETIC_DEG for value in bench]


def test_a_synthetic_response_with_its_phase_sign_swapped_fails():
    frequencies, gains = two_pole()
    verdict = loop_margin.compare([SYNTHETIC_DEG] * 2, [(frequencies, np.conj(gains))] * 2)
    assert not verdict.passed


def test_a_synthetic_positive_feedback_loop_fails():
    frequencies, gains = two_pole()
    verdict = loop_margin.compare([SYNTHETIC_DEG] * 2, [(frequencies, -gains)] * 2)
    assert not verdict.passed


@pytest.mark.parametrize("damage, words", [
    (lambda f, g: (f, np.where(np.arange(len(g)) == 500, np.nan, g)), "not finite"),
    (lambda f, g: (f[::-1], g), "not positive and rising"),
    (lambda f, g: (f[:10], g[:10]), "at least"),
    (lambda f, g: (f[:300], g[:300]), "still"),
])
def test_a_damaged_response_fails(damage, words):
    verdict = loop_margin.compare([SYNTHETIC_DEG] * 2, [two_pole(), damage(*two_pole())])
    assert not verdict.passed
    assert verdict.rows[0].problem == "" and words in verdict.rows[1].problem


def test_a_bench_margin_that_is_not_finite_fails():
    verdict = loop_margin.compare([SYNTHETIC_DEG, math.nan], [two_pole(), two_pole()])
    assert not verdict.passed


# missing and garbled run output

@pytest.mark.parametrize("values", [
    [],
    [("ugf_mhz", 109.1), ("ugf_mhz", 106.1)],
    [("pm_deg", 79.2), ("ugf_mhz", 109.1)],
    [("pm_deg", 79.2), ("pm_deg", 80.2), ("pm_deg", 80.2)],
    [("pm_deg", 79.2), ("pm_deg", math.inf)],
])
def test_a_loop_run_without_one_finite_margin_for_each_phase_fails(values):
    with pytest.raises(loop_margin.CheckError):
        loop_margin.bench_margins(values)


@pytest.mark.parametrize("case, words", [
    ("open_loop_garbled.txt", ":5: not a number"),
    ("open_loop_cut.txt", ":7: 2 columns"),
    ("open_loop_real_only.txt", ":1: 2 columns"),
    ("open_loop_empty.txt", "holds no response"),
    ("open_loop_absent.txt", "is missing"),
])
def test_a_missing_or_garbled_response_file_fails(case, words):
    with pytest.raises(loop_margin.CheckError, match=re.escape(words)):
        loop_margin.read_response(LOOP / case)


def test_the_check_fails_without_the_loop_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(loop_margin, "LOOP_BENCH", tmp_path / "loop.sp")
    assert loop_margin.main([]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_the_mismatched_counts_of_margins_and_responses_fail():
    with pytest.raises(loop_margin.CheckError):
        loop_margin.compare([SYNTHETIC_DEG], [two_pole(), two_pole()])


# the probe of the loop bench on a two-pole loop whose margin the test works out in closed form

def bench_on(case):
    """benches/loop.sp with the OTA and its bench parts replaced by a case deck."""
    lines = BENCH.read_text().splitlines()
    parts = [line for line in lines if line.lower().startswith(".include")]
    assert sorted(line.split("/")[-1] for line in parts) == sorted(BENCH_PARTS)
    kept = [line for line in lines[1:] if line not in parts]
    return "\n".join([lines[0], (LOOP / case).read_text(), *kept]) + "\n"


# element values of tests/cases/loop/two_pole.spice, with the output capacitor of each phase
GM1, GM2 = 10e-6, 1e-3
R1, RX, C1 = 1e6, 1e6, 1e-12
R2, RIN, CIN, CX = 20e3, 50e3, 0.2e-12, 0.1e-12
C2 = {1: 0.2e-12, 2: 0.05e-12}


def two_pole_deck_margin(phase):
    """Hand phase margin and crossing of the case's differential loop, each output loaded by its input."""
    # Rx and Cx across the two sides count half and twice to the differential ground
    first = 1 / (1 / R1 + 2 / RX)
    second = 1 / (1 / R2 + 1 / RIN)
    dc_gain = GM1 * GM2 * first * second
    return hand_margin(dc_gain, 1 / (2 * math.pi * first * C1),
                       1 / (2 * math.pi * second * (C2[phase] + 2 * CX + CIN)))


def test_the_two_pole_case_tells_the_double_injection_from_a_single_one():
    # a voltage injection alone, and the common-mode loop, miss the hand margin by more than 5 deg
    frequencies = np.logspace(0, 10, 2001)
    s = 2j * np.pi * frequencies
    for phase in (1, 2):
        hand_deg, _ = two_pole_deck_margin(phase)
        first = GM1 / (1 / R1 + 2 / RX + s * C1)
        output = 1 / R2 + s * (C2[phase] + 2 * CX)
        load = 1 / RIN + s * CIN
        voltage_only = (GM2 * first + load) / output
        common_mode = GM1 * GM2 / ((1 / R1 + s * C1) * (1 / R2 + s * C2[phase] + load))
        for gains in (voltage_only, common_mode):
            assert abs(loop_margin.phase_margin(frequencies, gains).pm_deg - hand_deg) > 5


def test_the_probe_gives_the_hand_margin_of_a_two_pole_loop(tmp_path):
    values = benches.run(bench_on("two_pole.spice"), tmp_path / "run")
    expected = [two_pole_deck_margin(phase) for phase in (1, 2)]
    assert benches.figures(values, "pm_deg") == pytest.approx([pm for pm, _ in expected], abs=1.0)
    assert benches.figures(values, "ugf_mhz") == pytest.approx([ugf / 1e6 for _, ugf in expected], rel=0.01)


def test_the_probe_voids_a_run_with_positive_feedback(tmp_path):
    with pytest.raises(benches.BenchError, match="failed"):
        benches.run(bench_on("two_pole_positive.spice"), tmp_path / "run")
    printed = (tmp_path / "run" / "ngspice.out").read_text()
    assert not re.search(r"^pm_deg = \S", printed, re.MULTILINE)

import importlib.util

import pytest

from arcgm import benches
from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("slew_rate", ROOT / "checks" / "slew_rate.py")
slew_rate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slew_rate)

STEP = CASES / "step"


def prediction(outp_ff=800.0, outn_ff=800.0, i_tail_ua=60.0):
    return slew_rate.Prediction(i_tail_ua=i_tail_ua, i_sink_ua=i_tail_ua + 3,
                                sides_ff={"outp": outp_ff, "outn": outn_ff})


def measured(up, down, least=None):
    least = min(up, -down) if least is None else least
    return {"sr_vus": least, "outd_up_vus": up, "outd_down_vus": down}


def run_case(name, folder):
    return dict(benches.run(benches.deck((STEP / name).read_text()), folder))


# real comparison

def test_the_step_bench_at_typical_is_within_15_percent_of_i_tail_over_c_total(tmp_path):
    step, predicted = slew_rate.run("typical", tmp_path)
    ratio = slew_rate.compare(step, predicted)
    assert abs(ratio - 1) <= slew_rate.TOLERANCE
    for side in ("outp", "outn"):
        parts = predicted.parts_ff[side]
        assert parts["load"] == pytest.approx(500.0)
        assert parts["Cc and Cs"] == pytest.approx(75.0, rel=0.01)
        assert parts["input gate"] > 0 and parts["devices"] > 0


# tolerance

def test_the_rate_of_equal_sides_is_the_tail_current_over_one_side():
    assert prediction().rate_vus == pytest.approx(75.0)


def test_unequal_sides_each_take_half_the_tail_current():
    assert prediction(700.0, 900.0).rate_vus == pytest.approx(30 / 700 * 1e3 + 30 / 900 * 1e3)


@pytest.mark.parametrize("share", [0.851, 1.149])
def test_a_rate_just_inside_15_percent_passes(share):
    rate = 75.0 * share
    assert slew_rate.compare(measured(rate, -rate - 1), prediction()) == pytest.approx(share)


@pytest.mark.parametrize("share", [0.8499, 1.1501])
def test_a_rate_just_past_15_percent_fails(share):
    rate = 75.0 * share
    with pytest.raises(slew_rate.CheckError, match="beyond 15 percent"):
        slew_rate.compare(measured(rate, -rate - 1), prediction())


# edges

@pytest.mark.parametrize("up, down", [(78.0, -80.0), (80.0, -78.0)])
def test_the_least_of_unequal_edges_in_either_order_passes(up, down):
    assert slew_rate.compare(measured(up, down), prediction()) == pytest.approx(78.0 / 75.0)


@pytest.mark.parametrize("up, down", [(78.0, -80.0), (80.0, -78.0)])
def test_the_greater_of_unequal_edges_reported_as_sr_fails(up, down):
    with pytest.raises(slew_rate.CheckError, match="not the smaller"):
        slew_rate.compare(measured(up, down, least=80.0), prediction())


@pytest.mark.parametrize("up, down, words", [
    (-78.0, 80.0, "outd_up_vus is -78, not a rise"),
    (-78.0, -80.0, "outd_up_vus is -78, not a rise"),
    (78.0, 80.0, "outd_down_vus is 80, not a fall"),
])
def test_a_slope_from_the_wrong_edge_or_with_the_wrong_sign_fails(up, down, words):
    with pytest.raises(slew_rate.CheckError, match=words):
        slew_rate.compare(measured(up, down, least=78.0), prediction())


# missing or garbled run output

STEP_OUTPUT = "outd_up_vus = 82.948\noutd_down_vus = -82.9696\nsr_vus = 82.948\n"


def test_the_step_output_is_read():
    assert slew_rate.read_figures(STEP_OUTPUT, slew_rate.STEP_FIGURES) == measured(82.948, -82.9696)


@pytest.mark.parametrize("output, words", [
    (STEP_OUTPUT.replace("sr_vus = 82.948\n", ""), "printed no sr_vus"),
    (STEP_OUTPUT.replace("sr_vus = 82.948", "sr_vus = "), "'sr_vus =', which is no number"),
    (STEP_OUTPUT.replace("sr_vus = 82.948", "sr_vus = nan"), "'sr_vus = nan', which is no number"),
    (STEP_OUTPUT.replace("sr_vus = 82.948", "sr_vus = 82.9x48"), "which is no number"),
    (STEP_OUTPUT + "sr_vus = 82.948\n", "printed sr_vus 2 times"),
    ("", "printed no sr_vus"),
])
def test_missing_or_garbled_step_output_fails(output, words):
    with pytest.raises(slew_rate.CheckError, match=words):
        slew_rate.read_figures(output, slew_rate.STEP_FIGURES)


def test_a_missing_figure_fails_the_comparison():
    figures = measured(80.0, -80.0)
    del figures["outd_down_vus"]
    with pytest.raises(slew_rate.CheckError, match="gave no outd_down_vus"):
        slew_rate.compare(figures, prediction())


def test_a_rate_that_is_not_finite_fails():
    with pytest.raises(slew_rate.CheckError, match="not finite"):
        slew_rate.compare(measured(float("inf"), -80.0, least=80.0), prediction())


def test_an_element_that_the_check_does_not_read_fails():
    with pytest.raises(slew_rate.CheckError, match="does not read"):
        slew_rate.flatten({}, ["lstray outp 0 1n"])


def test_a_capacitor_across_both_outputs_fails():
    elements = [slew_rate.Element("cacross", "capacitor", ("outp", "outn"))]
    with pytest.raises(slew_rate.CheckError, match="touches both outputs"):
        slew_rate.side_capacitances(elements, {"e0_capacitance": 1e-15}, "outp")


# the slope measurement against a hand calculation

def test_current_steps_into_a_capacitor_give_i_over_c(tmp_path):
    values = run_case("ramp.sp", tmp_path)
    assert values["quick_up_up_vus"] == pytest.approx(2e-6 / 20e-15 / 1e6, rel=1e-3)
    assert values["quick_up_down_vus"] == pytest.approx(-1e-6 / 20e-15 / 1e6, rel=1e-3)
    assert values["quick_down_up_vus"] == pytest.approx(0.8e-6 / 20e-15 / 1e6, rel=1e-3)
    assert values["quick_down_down_vus"] == pytest.approx(-1.6e-6 / 20e-15 / 1e6, rel=1e-3)
    assert values["slew_least_vus"] == pytest.approx(40.0, rel=1e-3)


def test_a_wave_that_never_crosses_its_window_fails_the_run(tmp_path):
    with pytest.raises(benches.BenchError, match="crossing_low .* failed"):
        run_case("flat.sp", tmp_path)

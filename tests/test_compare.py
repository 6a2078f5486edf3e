import importlib.util
import re
import statistics
import subprocess
import tomllib

import pytest

from arcgm import benches
from conftest import CASES, ROOT, SIZING

SPEC = importlib.util.spec_from_file_location("compare", ROOT / "checks" / "compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

COMPARE = CASES / "compare"


def today():
    with (COMPARE / "today.toml").open("rb") as handle:
        tables = tomllib.load(handle)
    return tables["predictions"], tables["measured"]


def failing(rows, corner=None):
    return {row.key for row in rows if not row.passed and corner in (None, row.corner)}


def row_of(rows, corner, key):
    return next(row for row in rows if row.corner == corner and row.key == key)


def bench_output(name, values):
    return "\n".join(f"{name} = {value}" for value in values)


# bounds

@pytest.mark.parametrize("predicted", [135.0, 0.54967, 8.2798, 2883.5])
@pytest.mark.parametrize("ratio, passes", [(1.30, True), (0.70, True), (1.3001, False), (0.6999, False)])
def test_a_ratio_at_30_percent_passes_and_just_past_it_fails(predicted, ratio, passes):
    row = compare.judge("typical", "gbw_mhz", predicted, predicted * ratio)
    assert row.passed is passes
    assert row.deviation == pytest.approx(ratio)


@pytest.mark.parametrize("difference, passes", [(3.0, True), (-3.0, True), (3.01, False), (-3.01, False)])
def test_gain_3_db_off_passes_and_3_01_fails(difference, passes):
    row = compare.judge("typical", "dc_gain_db", 73.578, 73.578 + difference)
    assert row.passed is passes
    assert row.deviation == pytest.approx(difference)
    assert row.shown_deviation() == f"{difference:+.2f} dB"


@pytest.mark.parametrize("predicted", ["135", float("nan"), None])
def test_a_garbled_prediction_fails(predicted):
    row = compare.judge("typical", "gbw_mhz", predicted, 138.06)
    assert not row.passed and "not a number" in row.problem


def test_a_prediction_of_zero_fails_rather_than_dividing():
    row = compare.judge("typical", "gm1_ms", 0.0, 0.5)
    assert not row.passed and "positive prediction" in row.problem


# corners

def test_todays_figures_at_their_own_corners_fail_only_on_noise():
    predicted, measured = today()
    rows = compare.judge_all(predicted, measured)
    assert len(rows) == 3 * 7 + 2
    assert failing(rows) == {"input_noise_nv"}
    assert compare.verdict(rows) == "compare: FAIL (3 figures outside)"


def test_slow_hot_measurements_under_fast_cold_fail():
    predicted, measured = today()
    measured = {**measured, "fast_cold": measured["slow_hot"]}
    rows = compare.judge_all(predicted, measured)
    assert failing(rows, "fast_cold") == {"gm1_ms", "input_noise_nv"}
    # 112.8 against 157.4 MHz is 0.717, inside the bound, so GBW alone does not tell these corners apart
    assert row_of(rows, "fast_cold", "gbw_mhz").passed
    assert row_of(rows, "fast_cold", "gm1_ms").deviation == pytest.approx(0.699, abs=1e-3)


def test_fast_cold_measurements_under_slow_hot_fail():
    predicted, measured = today()
    measured = {**measured, "slow_hot": measured["fast_cold"]}
    rows = compare.judge_all(predicted, measured)
    assert {"gm1_ms", "gbw_mhz"} <= failing(rows, "slow_hot")


def test_a_corner_that_was_not_measured_fails_every_row_of_it():
    predicted, measured = today()
    del measured["slow_hot"]
    rows = compare.judge_all(predicted, measured)
    assert failing(rows, "slow_hot") == set(compare.EVERY_CORNER)
    assert "7 not measured" in compare.verdict(rows)


# which value of the two phases

@pytest.mark.parametrize("phases", [(138.06, 142.78), (142.78, 138.06)])
def test_gbw_takes_the_smaller_phase_in_either_order(phases):
    measured = compare.measure({("typical", "ac"): bench_output("gbw_mhz", phases) + "\n"
                                + bench_output("gain_db", (73.69, 73.70))}, {}, 2883.5)
    assert measured["typical"]["gbw_mhz"] == 138.06
    assert measured["typical"]["dc_gain_db"] == 73.69


@pytest.mark.parametrize("run, name, key, phases, expected", [
    ("ac", "gain_db", "dc_gain_db", (73.70, 73.69), 73.69),
    ("loop", "pm_deg", "phase_margin_deg", (79.6, 78.5), 78.5),
    ("loop", "pm_deg", "phase_margin_deg", (78.5, 79.6), 78.5),
    ("noise", "vn_nv", "input_noise_nv", (12.1, 12.3), 12.3),
    ("noise", "vn_nv", "input_noise_nv", (12.3, 12.1), 12.3),
    ("op", "idd_ua", "supply_current_ua", (71.3, 71.4), 71.4),
    ("op", "idd_ua", "supply_current_ua", (71.4, 71.3), 71.4),
])
def test_each_figure_takes_its_worse_phase_in_either_order(run, name, key, phases, expected):
    measured = compare.measure({("typical", run): bench_output(name, phases)}, {}, 2883.5)
    assert measured["typical"][key] == expected


def test_gm1_is_the_mean_of_the_two_sides_summed_over_fingers():
    fingers = {"inp": [("xm1a_0", "m"), ("xm1a_1", "m")], "inn": [("xm1b_0", "m"), ("xm1b_1", "m")]}
    text = bench_output("gm_inp", (2.0e-4, 3.0e-4)) + "\n" + bench_output("gm_inn", (2.5e-4, 3.5e-4))
    assert compare.gm1_ms(text, fingers) == pytest.approx(0.55)


def test_a_side_with_a_finger_short_fails():
    fingers = {"inp": [("xm1a_0", "m"), ("xm1a_1", "m")], "inn": [("xm1b_0", "m"), ("xm1b_1", "m")]}
    text = bench_output("gm_inp", (2.0e-4, 3.0e-4)) + "\n" + bench_output("gm_inn", (2.5e-4,))
    with pytest.raises(compare.CheckError, match="1 values of gm_inn, not 2"):
        compare.gm1_ms(text, fingers)


# broken runs

def test_a_missing_phase_in_a_runs_output_fails_the_figure():
    text = (COMPARE / "ac_missing_phase.out").read_text()
    rows = compare.judge_all(today()[0], compare.measure({("typical", "ac"): text}, {}, 2883.5))
    gbw = row_of(rows, "typical", "gbw_mhz")
    assert not gbw.passed and "1 values of gbw_mhz, not 2" in gbw.problem
    assert row_of(rows, "typical", "dc_gain_db").passed


def test_a_garbled_value_in_a_runs_output_fails_the_figure():
    text = (COMPARE / "noise_garbled.out").read_text()
    rows = compare.judge_all(today()[0], compare.measure({("typical", "noise"): text}, {}, 2883.5))
    noise = row_of(rows, "typical", "input_noise_nv")
    assert not noise.passed and "'vn_nv = nan', which is no number" in noise.problem


def test_a_failed_run_fails_its_figures():
    outputs = {("typical", "ac"): benches.BenchError("ngspice failed on deck.spice (exit 1)")}
    rows = compare.judge_all(today()[0], compare.measure(outputs, {}, 2883.5))
    for key in ("gbw_mhz", "dc_gain_db"):
        assert "ac run: ngspice failed" in row_of(rows, "typical", key).problem


def test_a_missing_prediction_fails():
    with (COMPARE / "predictions_without_gbw.toml").open("rb") as handle:
        predicted = tomllib.load(handle)["predictions"]
    rows = compare.judge_all(predicted, today()[1])
    assert "the sizing file predicts no gbw_mhz at typical" in row_of(rows, "typical", "gbw_mhz").problem
    assert failing(rows, "fast_cold") == set(compare.EVERY_CORNER)


def test_the_committed_sizing_predicts_every_compared_figure_as_the_package_does():
    predicted = compare.predictions(SIZING)
    for corner in compare.CORNERS:
        assert set(compare.compared(corner)) <= set(predicted[corner])
    written = compare.written_predictions(tomllib.loads(SIZING.read_text()), SIZING)
    assert compare.stale(written, predicted) == []


@pytest.mark.parametrize("factor, differs", [(1 + 0.9e-4, False), (1 + 1.1e-4, True), (1 - 0.9e-4, False),
                                             (1 - 1.1e-4, True)])
def test_a_written_figure_just_past_five_digits_from_the_package_is_stale(factor, differs):
    predicted = {"typical": {"gbw_mhz": 120.0, "dc_gain_db": 70.0}}
    written = {"typical": {"gbw_mhz": 120.0 * factor, "dc_gain_db": 70.0}}
    found = compare.stale(written, predicted)
    assert bool(found) == differs
    if differs:
        assert found[0].startswith("gbw_mhz at typical")


@pytest.mark.parametrize("written", [{"typical": {"dc_gain_db": 70.0}}, {"typical": {"gbw_mhz": "fast", "dc_gain_db": 70.0}},
                                     {}])
def test_a_written_figure_missing_or_garbled_is_stale(written):
    assert compare.stale(written, {"typical": {"gbw_mhz": 120.0, "dc_gain_db": 70.0}})


def test_a_missing_gds_fails_the_area(tmp_path):
    with pytest.raises(compare.CheckError, match="missing"):
        compare.gds_area_um2(tmp_path / "telescopic_ota.gds")
    rows = compare.judge_all(today()[0], compare.measure({}, {}, compare.Reason("build/gds/telescopic_ota.gds is missing")))
    assert "is missing" in row_of(rows, "typical", "area_um2").problem


def test_missing_netlists_fail_the_whole_comparison(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    try:
        assert compare.main(["-j", "1"]) == 1
    finally:
        benches.use_checkout(ROOT)
    assert "compare: FAIL" in capsys.readouterr().out


def test_another_copy_of_arcgm_runs_this_checkouts_benches(tmp_path):
    try:
        benches.use_checkout(tmp_path)
        assert benches.NETLISTS == tmp_path.resolve() / "build" / "netlist"
        assert benches.BENCHES == tmp_path.resolve() / "benches"
        with pytest.raises(benches.BenchError, match="can't be read"):
            benches.corners()
    finally:
        benches.use_checkout(ROOT)
    assert benches.NETLISTS == ROOT / "build" / "netlist"


# offset copies

def test_thirty_offsets_give_their_sample_sigma():
    offsets = [0.1 * number - 1.45 for number in range(30)]
    text = bench_output("vos_mv", offsets)
    assert compare.offset_sigma_mv(text) == pytest.approx(statistics.stdev(offsets))


def test_copies_that_share_their_mismatch_fail():
    with pytest.raises(compare.CheckError, match="share their mismatch"):
        compare.offset_sigma_mv(bench_output("vos_mv", [1.25] * 30))


def test_the_offset_deck_places_thirty_copies_each_on_its_own_line():
    deck = compare.offset_deck()
    copies = re.findall(r"^xsample\d+ vdd ph1 ph2 offset_copy$", deck, re.MULTILINE)
    assert len(copies) == 30 and not re.search(r"\bm\s*=", deck, re.IGNORECASE)
    assert deck.count("echo \"vos_mv = $&vos_mv\"") == 30
    assert ".nodeset v(xsample30.outp)={vocm} v(xsample30.outn)={vocm} v(xsample30.xdut.cmfb)" in deck
    body = deck[deck.index(".subckt offset_copy"):deck.index(".ends offset_copy")]
    assert "Xdut " in body and "Bfbp " in body and "Bservo " in body
    assert not re.search(r"^V(dd|ph1|ph2) ", body, re.MULTILINE | re.IGNORECASE)


# a second simulation

def test_gbw_at_typical_matches_what_signoff_prints(tmp_path):
    deck = compare.bench_deck("typical", "ac", compare.input_fingers())
    outputs = compare.run_all({("typical", "ac"): deck}, tmp_path, jobs=1)
    ours = compare.measure(outputs, {}, 2883.5)["typical"]["gbw_mhz"]
    result = subprocess.run(["signoff", "sim", "signoff/telescopic_ota.toml", "ac", "--corner", "typical"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    found = re.search(r"^row gbw, [^:]*: ([0-9.]+) MHz", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    assert ours == pytest.approx(float(found.group(1)), rel=1e-4)


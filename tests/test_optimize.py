import re
import tomllib

import pytest

from arcgm import cli, headroom, optimize, optimize_command, size, spec as spec_file
from arcgm.devices import Kit
from arcgm.layout.drawing import LayoutError
from conftest import CASES, SPEC

SPECS = CASES / "sizing" / "spec"
CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold", "fast_hot")
# figures of every corner that meet every guard band with room
COMFORTABLE = {
    "offset_sigma_mv": 1.5, "gbw_high_mhz": 130.0, "dc_gain_db": 70.0, "phase_margin_deg": 70.0,
    "supply_current_ua": 80.0, "swing_vpp": 1.3, "input_noise_nv": 10.0, "slew_rate_vus": 95.0, "area_um2": 2000.0,
}
BANDS = optimize.load_bands(SPEC, spec_file.load(SPEC), stretch=True)
# least footprints of two seeds of a short search, larger over smaller
SMALL_SPREAD = 0.05


def corners(**changed):
    """Every corner comfortable, with figure=(corner, value) changed where asked."""
    found = {name: dict(COMFORTABLE) for name in CORNERS}
    for figure, (corner, value) in changed.items():
        found[corner][figure] = value
    return found


# each band just inside and just outside, at the corner it is judged at

def _cases():
    for band in BANDS:
        corner = band.corner or "fast_hot"
        step = 1e-3 * band.limit
        inside = band.limit + step if band.bound == "min" else band.limit - step
        outside = band.limit - step if band.bound == "min" else band.limit + step
        yield pytest.param(band, corner, inside, (), id=f"{band.name}-inside")
        yield pytest.param(band, corner, outside, (band.name,), id=f"{band.name}-outside")


@pytest.mark.parametrize("band, corner, value, missed", list(_cases()))
def test_each_band_just_inside_and_just_outside(band, corner, value, missed):
    found, worst = optimize.judge(BANDS, corners(**{band.figure: (corner, value)}))
    assert found == missed
    assert worst[band.name] == value


def test_the_spec_gives_the_guard_bands_of_the_review_exactly():
    limits = {band.name: (band.bound, band.limit, band.corner) for band in BANDS}
    assert limits == {
        "offset_sigma": ("max", 2.4, None), "gbw": ("min", 110, "slow_hot"), "dc_gain": ("min", 63, None),
        "phase_margin": ("min", 65, None), "supply_current": ("max", 92, None), "swing": ("min", 1.1, None),
        "input_noise": ("max", 13.5, None), "slew_rate": ("min", 88, None), "area": ("max", 3000, None),
    }


def test_stretch_bands_bind_only_when_asked_for():
    names = [band.name for band in optimize.load_bands(SPEC, spec_file.load(SPEC))]
    assert names == ["offset_sigma", "gbw", "dc_gain", "phase_margin", "supply_current", "area"]


def test_gbw_is_judged_at_slow_hot_only():
    missed, _ = optimize.judge(BANDS, corners(gbw_high_mhz=("typical", 50.0)))
    assert missed == ()
    missed, _ = optimize.judge(BANDS, corners(gbw_high_mhz=("slow_hot", 109.9)))
    assert missed == ("gbw",)


@pytest.mark.parametrize("first, second", [(60.0, 62.0), (62.0, 60.0)])
def test_the_worst_corner_is_found_in_either_order(first, second):
    found = corners(dc_gain_db=("slow_cold", first))
    found["fast_hot"]["dc_gain_db"] = second
    _, worst = optimize.judge(BANDS, found)
    assert worst["dc_gain"] == 60.0


@pytest.mark.parametrize("first, second", [(2.5, 2.3), (2.3, 2.5)])
def test_the_largest_sigma_is_found_in_either_order(first, second):
    found = corners(offset_sigma_mv=("typical", first))
    found["fast_cold"]["offset_sigma_mv"] = second
    missed, worst = optimize.judge(BANDS, found)
    assert worst["offset_sigma"] == 2.5 and missed == ("offset_sigma",)


def test_missed_bands_keep_their_order():
    missed, _ = optimize.judge(BANDS, corners(supply_current_ua=("typical", 93.0), offset_sigma_mv=("typical", 3.0)))
    assert missed == ("offset_sigma", "supply_current")


def test_a_band_at_a_corner_the_spec_lacks_is_refused():
    band = optimize.Band("gbw", "gbw_high_mhz", "min", 110, "nokit_corner")
    with pytest.raises(optimize.OptimizeError, match="nokit_corner"):
        optimize.judge((band,), corners())


def test_a_missing_figure_is_not_a_pass():
    found = corners()
    del found["typical"]["dc_gain_db"]
    with pytest.raises(KeyError):
        optimize.judge(BANDS, found)


def test_high_mim_gbw_against_hand_calculation():
    """gm1 0.5 mS into 650 fF with 75 fF of CMFB capacitance at 1.115 times: 0.5e-3 / (2 pi 658.625 fF)."""

    class Load:
        cmfb_ff = 75.0

    class Sized:
        load = Load()

    class Result:
        sized = Sized()
        corners = {"slow_hot": {"gm1_ms": 0.5, "c_total_ff": 650.0}}

    found = optimize.corner_figures(Result())["slow_hot"]["gbw_high_mhz"]
    assert found == pytest.approx(120.825, abs=0.01)


# counting outcomes

def _outcome(reason, missed=(), footprint=None):
    return optimize.Outcome({}, reason, missed=missed, footprint_um2=footprint)


@pytest.mark.parametrize("order", [0, 1])
def test_best_is_the_least_feasible_footprint_in_either_order(order):
    outcomes = [_outcome("feasible", footprint=2100.0), _outcome("feasible", footprint=1900.0), _outcome("gbw", ("gbw",), 1500.0)]
    if order:
        outcomes = outcomes[::-1]
    search = optimize.Search(outcomes, BANDS)
    assert search.outcomes[search.best].footprint_um2 == 1900.0


def test_equal_footprints_keep_the_earlier_trial():
    search = optimize.Search([_outcome("gbw", ("gbw",), 10.0), _outcome("feasible", footprint=5.0),
                              _outcome("feasible", footprint=5.0)], BANDS)
    assert search.best == 1


def test_no_feasible_trial_has_no_best():
    assert optimize.Search([_outcome("headroom")], BANDS).best is None


@pytest.mark.parametrize("order", [0, 1])
def test_most_missed_band_in_either_order(order):
    outcomes = [_outcome("gbw", ("gbw", "dc_gain")), _outcome("dc_gain", ("dc_gain",)), _outcome("headroom")]
    if order:
        outcomes = outcomes[::-1]
    assert optimize.Search(outcomes, BANDS).most_missed() == "dc_gain"


def test_most_missed_counts_bands_before_what_stopped_the_flow():
    outcomes = [_outcome("headroom"), _outcome("headroom"), _outcome("gbw", ("gbw",))]
    assert optimize.Search(outcomes, BANDS).most_missed() == "gbw"


def test_most_missed_names_what_stopped_the_flow_when_no_band_was_reached():
    outcomes = [_outcome("headroom"), _outcome("sizing"), _outcome("headroom")]
    assert optimize.Search(outcomes, BANDS).most_missed() == "headroom"


@pytest.mark.parametrize("order", [0, 1])
def test_equal_counts_name_the_earlier_band_in_either_order(order):
    outcomes = [_outcome("gbw", ("gbw",)), _outcome("offset_sigma", ("offset_sigma",))]
    if order:
        outcomes = outcomes[::-1]
    assert optimize.Search(outcomes, BANDS).most_missed() == "offset_sigma"


def test_counts_put_feasible_first_and_bands_in_order():
    outcomes = [_outcome("generator"), _outcome("gbw", ("gbw",)), _outcome("feasible", footprint=1.0),
                _outcome("offset_sigma", ("offset_sigma",))]
    assert optimize.Search(outcomes, BANDS).counts() == [
        ("feasible", 1), ("offset_sigma", 1), ("gbw", 1), ("generator", 1)]


def test_an_infeasible_trial_ranks_behind_every_feasible_one():
    feasible = _outcome("feasible", footprint=2900.0)
    assert _outcome("gbw", ("gbw",), 100.0).value > feasible.value
    assert _outcome("headroom").value > _outcome("gbw", ("gbw", "dc_gain", "area"), 2999.0).value


# trials that the flow or the generator refuses

@pytest.fixture(scope="module")
def kit(lut_folder):
    return Kit(lut_folder)


@pytest.fixture(scope="module")
def spec():
    return spec_file.load(SPEC)


def test_the_first_trial_is_the_spec_itself(spec):
    point = optimize.start(spec)
    same = optimize.variant(spec, point)
    assert same.roles == spec.roles and same.choices == spec.choices


def test_a_generator_refusal_is_an_infeasible_trial(spec, kit, monkeypatch):
    def refuse(*arguments):
        raise LayoutError("finger width 100 nm holds no contact")

    monkeypatch.setattr(size, "area_um2", refuse)
    outcome = optimize.evaluate(spec, kit, optimize.start(spec), optimize.load_bands(SPEC, spec))
    assert outcome.reason == "generator" and "holds no contact" in outcome.detail
    assert not outcome.feasible and outcome.footprint_um2 is None


def test_a_search_goes_on_past_a_generator_refusal(spec, lut_folder, monkeypatch):
    real = size.area_um2
    calls = []

    def refuse_first(*arguments):
        calls.append(1)
        if len(calls) == 1:
            raise LayoutError("refused on purpose by the test")
        return real(*arguments)

    monkeypatch.setattr(size, "area_um2", refuse_first)
    found = optimize.search(spec, optimize.load_bands(SPEC, spec), lut_folder, 3, 1, jobs=1)
    assert [outcome.reason for outcome in found.outcomes][0] == "generator"
    assert len(found.outcomes) == 3


def test_a_headroom_failure_is_an_infeasible_trial(spec, kit):
    point = dict(optimize.start(spec), **{"m4.gm_id": 6.0, "m3.gm_id": 8.0})
    outcome = optimize.evaluate(spec, kit, point, optimize.load_bands(SPEC, spec))
    assert outcome.reason == "headroom"
    assert re.search(r"^VSD4 at \w+: has \d\.\d{3} V, needs \d\.\d{3} V$", outcome.detail, re.M), outcome.detail


def test_an_unknown_sampler_is_refused():
    with pytest.raises(optimize.OptimizeError, match="neither tpe nor random"):
        optimize.sampler_for("grid", 1)


@pytest.mark.parametrize("trials", [0, True, 2.5])
def test_a_trial_count_that_is_no_count_is_refused(spec, lut_folder, trials):
    with pytest.raises(optimize.OptimizeError, match="trials"):
        optimize.search(spec, BANDS, lut_folder, trials, 1)


# the command

def _optimize(tmp_path, lut_folder, *extra, spec=SPEC, out=None):
    out = out or tmp_path / "sizing.toml"
    code = cli.main(["optimize", "--spec", str(spec), "--tables", str(lut_folder), "--out", str(out), *extra])
    return code, out


def test_same_seed_and_tables_give_the_same_file_with_any_worker_count(tmp_path, lut_folder):
    loose = SPECS / "loose_area.toml"
    code_one, one = _optimize(tmp_path, lut_folder, "--trials", "6", "-j", "1", spec=loose, out=tmp_path / "one.toml")
    code_two, two = _optimize(tmp_path, lut_folder, "--trials", "6", "-j", "2", spec=loose, out=tmp_path / "two.toml")
    assert code_one == code_two == 0
    assert one.read_text() == two.read_text()
    written = tomllib.loads(one.read_text())
    assert written["optimizer"]["trials"] == 6 and written["optimizer"]["seed"] == 1
    assert one.read_text().startswith("# Written by `arcgm optimize`")


def test_a_spec_no_trial_meets_names_the_band(tmp_path, lut_folder, capsys):
    code, out = _optimize(tmp_path, lut_folder, "--trials", "24", spec=SPECS / "gbw_below_the_guard_band.toml")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "no feasible sizing in 24 trials; the guard band missed most often is gbw" in error
    assert "Traceback" not in error


def test_every_trial_stopped_at_the_headroom_budget_prints_the_terms_and_the_advice(tmp_path, lut_folder, capsys):
    code, out = _optimize(tmp_path, lut_folder, "--trials", "3", "-j", "1", spec=SPECS / "tied_common_modes.toml")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "no trial reached the guard bands, and the flow stopped most often at headroom (3 of 3 trials)" in error
    assert "trial 1 stopped at headroom:" in error
    assert re.search(r"^    stack low at fast_hot: has \d\.\d{3} V, needs \d\.\d{3} V$", error, re.M), error
    assert error.rstrip().endswith(f"\n  {headroom.ADVICE}")


def test_every_trial_stopped_in_the_sizing_names_the_value_and_its_range(tmp_path, lut_folder, capsys):
    code, out = _optimize(tmp_path, lut_folder, "--trials", "3", "-j", "1",
                          spec=SPECS / "input_gm_id_above_the_range.toml")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "the flow stopped most often at sizing (3 of 3 trials)" in error
    assert "give the input pair a gm/ID of 88.4 /V, outside 3 to 25" in error
    assert "folded cascode" not in error


def _stopped(reason, detail):
    return optimize.Outcome({}, reason, detail)


@pytest.mark.parametrize("order", [0, 1])
def test_the_advice_needs_every_trial_at_the_headroom_budget_in_either_order(order):
    outcomes = [_stopped("headroom", "VSD4 at slow_cold: has 0.180 V, needs 0.190 V"),
                _stopped("headroom", "vicm at slow_hot: has 0.700 V, needs 0.810 V"),
                _stopped("sizing", "no nfet_01v8 diode at 0.50 uA falls in the tables")]
    if order:
        outcomes = outcomes[::-1]
    text = optimize_command.no_feasible(optimize.Search(outcomes, BANDS), 3)
    assert "stopped most often at headroom (2 of 3 trials)" in text
    first = 2 if order else 1
    assert f"trial {first} stopped at headroom:\n    {outcomes[first - 1].detail}" in text
    assert headroom.ADVICE not in text


def test_a_missed_band_is_named_before_what_stopped_the_flow():
    outcomes = [_stopped("headroom", "VSD4 at slow_cold: has 0.180 V, needs 0.190 V"), _outcome("gbw", ("gbw",), 10.0)]
    text = optimize_command.no_feasible(optimize.Search(outcomes, BANDS), 2)
    assert text == "no feasible sizing in 2 trials; the guard band missed most often is gbw"


@pytest.mark.parametrize("table, words", [
    ("", "optimizer must be a table of seed, trials and polish"),
    ("[optimizer]\nseed = 1\ntrials = 4\n", "optimizer.polish = None must be a whole number from 0 to 100000"),
    ("[optimizer]\nseed = 1\ntrials = 4\npolish = -1\n", "optimizer.polish = -1 must be a whole number"),
    ("[optimizer]\nseed = 1\ntrials = 0\n", "optimizer.trials = 0 must be a whole number from 1 to 10000"),
    ("[optimizer]\nseed = 'one'\ntrials = 4\n", "optimizer.seed = 'one' must be a whole number"),
    ("[optimizer]\ntrials = 4\n", "optimizer.seed = None"),
])
def test_bad_optimizer_settings_are_named(tmp_path, lut_folder, capsys, table, words):
    text = SPEC.read_text().split("[optimizer]")[0] + table
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    code, out = _optimize(tmp_path, lut_folder, spec=spec)
    assert code == 1 and not out.exists()
    assert words in capsys.readouterr().err


def test_missing_tables_name_make_lut(tmp_path, capsys):
    code, out = _optimize(tmp_path, tmp_path / "no_tables", "--trials", "2", "-j", "1")
    assert code == 1 and not out.exists()
    assert "make lut" in capsys.readouterr().err


# reading the choices back from a sizing file

def test_choices_read_back_from_the_written_file(tmp_path, spec):
    point = dict(optimize.start(spec), **{"m4.l": 0.5, "bias_current_ua": 3.5})
    text = "\n".join(size.table("optimizer.choices", point))
    assert optimize.read_point(tomllib.loads(text)["optimizer"]["choices"]) == point


@pytest.mark.parametrize("change, words", [
    ({"m4.l": None}, "optimizer.choices.m4.l is missing"),
    ({"input_flavour": "nokit_fet"}, "input_flavour = 'nokit_fet' is not one of"),
    ({"bias_current_ua": 8.5}, "bias_current_ua = 8.5 is outside 2 to 8"),
    ({"m2.gm_id": "wide"}, "m2.gm_id = 'wide' is outside"),
])
def test_choices_that_are_not_a_point_are_refused(spec, change, words):
    point = {name: value for name, value in {**optimize.start(spec), **change}.items() if value is not None}
    with pytest.raises(optimize.OptimizeError, match=words.replace("(", r"\(")):
        optimize.read_point(_nested(point))


# the polish after the sampler, on a made-up footprint that grows with every step away from a chosen point

def _distance(point, aim):
    total = 0.0
    for name, (kind, *values) in optimize.SPACE.items():
        if kind == "category":
            total += abs(values[0].index(point[name]) - values[0].index(aim[name]))
        else:
            total += abs(point[name] - aim[name]) / values[2]
    return total


def _made_up(aim, calls):
    def run(points):
        calls.extend(optimize._key(point) for point in points)
        return [optimize.Outcome(point, "feasible", footprint_um2=1000 + _distance(point, aim)) for point in points]
    return run


def _far(spec):
    return dict(optimize.start(spec), **{"m1.l": 2.0, "m2.gm_id": 22.0, "gbw_margin": 1.6, "input_flavour": "nfet_01v8"})


def test_the_polish_walks_down_to_the_least(spec):
    aim = optimize.start(spec)
    calls = []
    run = _made_up(aim, calls)
    found = optimize.polish(run([_far(spec)]), run, 400, 1)
    assert min(outcome.footprint_um2 for outcome in found) == 1000


@pytest.mark.parametrize("budget", [0, 1, 5, 37])
def test_the_polish_spends_at_most_its_budget_and_never_a_point_twice(spec, budget):
    calls = []
    run = _made_up(optimize.start(spec), calls)
    first = run([_far(spec)])
    found = optimize.polish(first, run, budget, 1)
    assert len(found) == len(calls) - 1 <= budget
    assert len(set(calls)) == len(calls)


def test_the_polish_is_the_same_for_the_same_seed(spec):
    runs = []
    for _ in range(2):
        calls = []
        run = _made_up(optimize.start(spec), calls)
        optimize.polish(run([_far(spec)]), run, 60, 7)
        runs.append(calls)
    assert runs[0] == runs[1]


def test_neighbours_stay_inside_the_space_at_its_edges(spec):
    point = dict(optimize.start(spec), **{"m1.l": 0.5, "m2.gm_id": 10.0, "gbw_margin": 1.6})
    found = optimize.neighbours(point)
    assert {"m1.l": 0.6} in [{"m1.l": item["m1.l"]} for item in found if item["m1.l"] != 0.5]
    assert all(item["m1.l"] in (0.5, 0.6) for item in found)
    assert sorted({item["m2.gm_id"] for item in found}) == [10.0, 10.5, 12.0]
    assert sorted({item["gbw_margin"] for item in found}) == [1.56, 1.59, 1.6]
    assert all(optimize.read_point(_nested(item)) == item for item in found)


def test_a_kick_moves_at_most_its_count_and_stays_inside(spec):
    import random
    rng = random.Random(3)
    point = optimize.start(spec)
    for _ in range(50):
        moved = optimize.kick(point, rng)
        assert sum(moved[name] != point[name] for name in point) <= optimize.KICK
        assert optimize.read_point(_nested(moved)) == moved


def _nested(point):
    table = {}
    for name, value in point.items():
        *keys, last = name.split(".")
        target = table
        for key in keys:
            target = target.setdefault(key, {})
        target[last] = value
    return table


@pytest.mark.parametrize("polish", [-1, True, 2.5])
def test_a_polish_budget_that_is_no_count_is_refused(spec, lut_folder, polish):
    with pytest.raises(optimize.OptimizeError, match="polish"):
        optimize.search(spec, BANDS, lut_folder, 1, 1, polish_budget=polish)


def _least_of_two_seeds(tmp_path, lut_folder, trials, polish):
    least = []
    for seed in (1, 2):
        out = tmp_path / f"seed_{seed}.toml"
        code, _ = _optimize(tmp_path, lut_folder, "--trials", str(trials), "--polish", str(polish), "--seed", str(seed),
                            "-j", "2", spec=SPECS / "loose_area.toml", out=out)
        assert code == 0
        least.append(tomllib.loads(out.read_text())["optimizer"]["footprint_um2"])
    return least


@pytest.mark.xfail(strict=True, reason="listed miss: 6 trials and a polish of 24 end 7.5 percent apart "
                                       "(3174.4 and 3413.4 um2), so so short a search does not converge")
def test_two_seeds_agree_on_the_shortest_search(tmp_path, lut_folder):
    least = _least_of_two_seeds(tmp_path, lut_folder, 6, 24)
    assert max(least) / min(least) - 1 <= SMALL_SPREAD, least


def test_two_seeds_agree_on_a_short_search(tmp_path, lut_folder):
    """8 trials and a polish of 60 on the loose-area spec land within SMALL_SPREAD at seeds 1 and 2."""
    least = _least_of_two_seeds(tmp_path, lut_folder, 8, 60)
    assert max(least) / min(least) - 1 <= SMALL_SPREAD, least

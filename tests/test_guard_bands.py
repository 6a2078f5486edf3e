import math
import tomllib

import pytest

from arcgm import cli, optimize, size, spec as spec_file
from conftest import CASES, SPEC

OTHER = CASES / "sizing" / "spec" / "slower_heavier_load.toml"

PROJECT = spec_file.load(SPEC)


def bands_with(target, entry, stretch=True):
    tables = tomllib.loads(SPEC.read_text())
    if entry is None:
        del tables["optimizer"]["guard_bands"][target]
    else:
        tables["optimizer"]["guard_bands"][target] = entry
    return {band.name: band for band in optimize.guard_bands(tables, PROJECT, stretch)}


def band_of(target, entry):
    return bands_with(target, entry)[optimize.BAND_FIGURES[target][0]]


# a margin that tightens the target is taken, one just looser is refused

def _margin_cases():
    for target in optimize.BAND_FIGURES:
        bound = optimize.size.TARGETS[target][0]
        tighter, looser = (1, -1) if bound == "min" else (-1, 1)
        yield pytest.param(target, "ratio", 1 + tighter * 1e-3, True, id=f"{target}-ratio-tighter")
        yield pytest.param(target, "ratio", 1 + looser * 1e-3, False, id=f"{target}-ratio-looser")
        yield pytest.param(target, "offset", tighter * 1e-3, True, id=f"{target}-offset-tighter")
        yield pytest.param(target, "offset", looser * 1e-3, False, id=f"{target}-offset-looser")


@pytest.mark.parametrize("target, kind, value, taken", list(_margin_cases()))
def test_a_margin_just_looser_than_the_target_is_refused(target, kind, value, taken):
    if not taken:
        with pytest.raises(spec_file.SpecError, match=f"{kind} .* would put the band outside the target"):
            band_of(target, {kind: value})
        return
    band = band_of(target, {kind: value})
    expected = PROJECT.targets[target] * value if kind == "ratio" else PROJECT.targets[target] + value
    assert band.limit == pytest.approx(expected, rel=1e-11)
    assert band.target == PROJECT.targets[target] and band.margin == (kind, value)


@pytest.mark.parametrize("target", list(optimize.BAND_FIGURES))
def test_a_ratio_of_one_is_the_target_itself(target):
    assert band_of(target, {"ratio": 1}).limit == PROJECT.targets[target]


def test_an_offset_moves_the_target_by_its_own_units():
    assert band_of("dc_gain_db", {"offset": 3}).limit == 63
    assert band_of("supply_current_ua", {"offset": -8}).limit == 92


def test_a_band_keeps_the_corner_it_names():
    assert band_of("dc_gain_db", {"offset": 3, "corner": "fast_hot"}).corner == "fast_hot"
    assert band_of("dc_gain_db", {"offset": 3}).corner is None


# what the reader refuses

@pytest.mark.parametrize("entry, words", [
    (None, "optimizer.guard_bands.dc_gain_db is missing"),
    (3, "optimizer.guard_bands.dc_gain_db is missing or is not a table"),
    ({}, "exactly one of ratio and offset"),
    ({"ratio": 1.1, "offset": 3}, "exactly one of ratio and offset"),
    ({"offset": 3, "margin": 2}, "margin is not one of them"),
    ({"offset": "three"}, "offset = 'three' is not a number"),
    ({"offset": True}, "offset = True is not a number"),
    ({"offset": math.nan}, "offset = nan is not a number"),
    ({"ratio": 0}, "ratio 0 must be above 0"),
    ({"ratio": -1.1}, "ratio -1.1 must be above 0"),
    ({"offset": 3, "corner": "nokit_corner"}, "corner = 'nokit_corner' is not one of the spec's corners"),
])
def test_a_garbled_band_is_named(entry, words):
    with pytest.raises(spec_file.SpecError, match=words):
        bands_with("dc_gain_db", entry)


def test_a_stretch_band_is_read_even_without_stretch():
    with pytest.raises(spec_file.SpecError, match="swing_vpp is missing"):
        bands_with("swing_vpp", None, stretch=False)


def test_an_unknown_target_is_refused():
    tables = tomllib.loads(SPEC.read_text())
    tables["optimizer"]["guard_bands"]["nokit_gain_db"] = {"offset": 3}
    with pytest.raises(spec_file.SpecError, match="nokit_gain_db names no target"):
        optimize.guard_bands(tables, PROJECT)


@pytest.mark.parametrize("tables", [{}, {"optimizer": {"seed": 1}}, {"optimizer": 3},
                                    {"optimizer": {"guard_bands": [1, 2]}}])
def test_a_spec_without_the_bands_table_is_refused(tables):
    with pytest.raises(spec_file.SpecError, match="optimizer.guard_bands must be a table"):
        optimize.guard_bands(tables, PROJECT)


# another specification than ours

def test_the_first_trial_of_another_spec_is_judged_by_its_own_bands(lut_folder):
    spec = spec_file.load(OTHER)
    bands = optimize.load_bands(OTHER, spec)
    assert {band.name: band.limit for band in bands}["gbw"] == 55
    first = optimize.search(spec, bands, lut_folder, 1, 1, jobs=1).outcomes[0]
    assert first.reason == "feasible", (first.reason, first.detail, first.worst)


def test_another_spec_gets_a_sizing_inside_its_own_targets_and_bands(tmp_path, lut_folder):
    out = tmp_path / "sizing.toml"
    code = cli.main(["optimize", "--spec", str(OTHER), "--tables", str(lut_folder), "--out", str(out),
                     "--trials", "4", "-j", "1"])
    assert code == 0
    written = tomllib.loads(out.read_text())
    spec = spec_file.load(OTHER)
    for corner, figures in written["predictions"].items():
        for name, (bound, binding) in size.TARGETS.items():
            if binding:
                value, target = figures[name], spec.targets[name]
                assert (value >= target) if bound == "min" else (value <= target), (corner, name, value)
    for band in optimize.load_bands(OTHER, spec):
        entry = written["optimizer"]["guard_bands"][band.name]
        assert entry["limit"] == band.limit and entry["target"] == band.target
        assert (entry["worst"] >= band.limit) if band.bound == "min" else (entry["worst"] <= band.limit)

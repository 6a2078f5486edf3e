import copy
import tomllib

import pytest

from arcgm import headroom, spec as spec_file
from arcgm.devices import Kit
from conftest import CASES

SPECS = CASES / "sizing" / "spec"
STEPS = 20


@pytest.fixture(scope="module")
def kit(lut_folder):
    return Kit(lut_folder)


def read(name):
    with (SPECS / name).open("rb") as handle:
        return tomllib.load(handle)


def moved(tables, dotted, value):
    tables = copy.deepcopy(tables)
    table = tables
    *path, key = dotted.split(".")
    for part in path:
        table = table[part]
    table[key] = value
    return tables


def verdict(kit, tables):
    return headroom.budget(spec_file.parse(tables), kit)


def boundary(kit, tables, case):
    """Bisection along the case's parameter for the value where the verdict turns."""
    low, high = case["low"], case["high"]
    fits_at = high if case["fits_above"] else low
    assert verdict(kit, moved(tables, case["parameter"], fits_at)).fits
    assert not verdict(kit, moved(tables, case["parameter"], low if case["fits_above"] else high)).fits
    for _ in range(STEPS):
        middle = (low + high) / 2
        fits = verdict(kit, moved(tables, case["parameter"], middle)).fits
        if fits == case["fits_above"]:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("name, vdd", [("headroom_1v8.toml", 1.8), ("headroom_1v2.toml", 1.2)])
def test_cases_two_percent_either_side_of_the_boundary(kit, name, vdd):
    tables = read(name)
    case = tables["case"]
    assert tables["supply"]["vdd"] == vdd
    edge = boundary(kit, tables, case)
    inside, outside = (edge * 1.02, edge * 0.98) if case["fits_above"] else (edge * 0.98, edge * 1.02)

    assert verdict(kit, moved(tables, case["parameter"], inside)).fits
    result = verdict(kit, moved(tables, case["parameter"], outside))
    assert result.word == "does_not_fit"
    assert case["failing"] in [term.name for term in result.failures]
    assert "folded cascode" in headroom.table(result)


def test_tied_common_modes_do_not_fit_at_the_lower_stack(kit):
    result = verdict(kit, read("tied_common_modes.toml"))
    assert result.word == "does_not_fit"
    assert result.failing.name == "stack low"
    assert result.failing.corner == "fast_hot"


def test_the_specification_fits_and_reports_every_term(kit, spec_tables):
    result = verdict(kit, spec_tables)
    assert result.fits
    names = [term.name for term in result.terms]
    assert names == ["classic swing", "classic ICMR", "vicm", "VDS1", "stack low", "VSD4", "stack high", "vcasp", "swing"]
    assert not result.term("swing").binding
    assert "verdict: fits" in headroom.table(result)


# the worst corner of a term is the least margin, whichever order the corners come in

def test_worst_corner_is_the_least_margin_in_either_order():
    values = {"a": {"x": 1.0}, "b": {"x": 0.5}}
    for corners in (values, dict(reversed(list(values.items())))):
        term = headroom._worst_of("t", corners, lambda c: c["x"], lambda c: 0.7, "V", True, lambda c: "")
        assert (term.corner, term.holds) == ("b", False)


def test_stretch_term_short_does_not_stop_the_flow():
    terms = (headroom.Term("a", "typical", 1.0, 0.5, "V", True, ""),
             headroom.Term("swing", "fast_hot", 0.7, 1.0, "Vpp", False, ""))
    result = headroom.Verdict(terms, {})
    assert result.fits and result.failing is None
    assert "short (stretch)" in headroom.table(result)


def test_binding_term_just_short_fails_and_is_named():
    terms = (headroom.Term("vicm", "slow_cold", 0.8, 0.8001, "V", True, ""),)
    result = headroom.Verdict(terms, {})
    assert result.word == "does_not_fit"
    assert "vicm at slow_cold: has 0.800 V, needs 0.800 V" in headroom.table(result)
    assert headroom.table(result).endswith(headroom.ADVICE)

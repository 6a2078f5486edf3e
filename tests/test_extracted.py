import pytest

from arcgm import extracted
from arcgm.extracted import ExtractedError

from conftest import CASES

FOLDER = CASES / "extracted"


def small():
    return extracted.read(FOLDER / "small.spice", "small")


def test_terminals_on_a_net_are_summed_as_a_simulator_sums_them():
    area, perimeter = extracted.diffusion(small(), "xp")
    assert area == pytest.approx(0.855 + 0.855 + 1.71 + 0.855)
    assert perimeter == pytest.approx(6.57 + 6.57 + 13.14 + 6.57)


def test_shorted_dummies_can_be_left_out():
    area, perimeter = extracted.diffusion(small(), "xp", dummies=False)
    assert area == pytest.approx(0.855 + 0.855)
    assert perimeter == pytest.approx(6.57 + 6.57)
    assert extracted.diffusion(small(), "outp") == extracted.diffusion(small(), "outp", dummies=False)


def test_wiring_is_found_with_the_net_first_or_second():
    assert extracted.wiring_ff(small(), "xp") == pytest.approx({"outp": 1.2, "vss": 0.5, "vcasn": 0.3})
    assert extracted.wiring_ff(small(), "outp") == pytest.approx({"xp": 1.2})
    assert extracted.wiring_ff(small(), "nothing") == {}


@pytest.mark.parametrize("case, says", [
    ("capacitance_garbled", "cw1 = 'half' is not a number"),
    ("no_ad", "x0 has no ad"),
    ("multiplier", "x0 has m=, which is not read"),
    ("inductor", "'l1 xp vss 1n' is not read"),
    ("no_ends", "no complete .subckt small"),
    ("other_model", "x0 must be four nets and one of"),
    ("ends_other", ".ends other closes .subckt small"),
])
def test_a_line_that_cannot_be_read_is_refused(case, says):
    with pytest.raises(ExtractedError) as caught:
        extracted.read(FOLDER / f"{case}.spice", "small")
    assert f"{case}.spice" in str(caught.value)
    assert says in str(caught.value)


def test_a_missing_netlist_or_cell_is_named():
    with pytest.raises(ExtractedError, match="nowhere.spice not found"):
        extracted.read(FOLDER / "nowhere.spice", "small")
    with pytest.raises(ExtractedError, match="line 2: .subckt small is not cell other"):
        extracted.read(FOLDER / "small.spice", "other")


def test_extraction_without_signoff_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractedError, match="signoff is not on PATH"):
        extracted.extract(["ncascode_array"], tmp_path)

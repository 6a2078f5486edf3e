import math
import os

import pytest

from arcgm import cli, headroom, spec as spec_file, telescopic
from arcgm.devices import Kit
from conftest import CASES, SPEC

SPECS = CASES / "sizing" / "spec"


@pytest.fixture(scope="module")
def kit(lut_folder):
    return Kit(lut_folder)


def _size(tmp_path, lut_folder, spec, out=None):
    out = tmp_path / "sizing.toml" if out is None else out
    code = cli.main(["size", "--spec", str(spec), "--tables", str(lut_folder), "--out", str(out)])
    return code, out


# spec fields that only the tables or the capacitor array limit, and the input pair's gm/ID

@pytest.mark.parametrize("vdd, words", [
    (1.8, None),
    (1.801, "supply.vdd = 1.801 V is above the 1.8 V rating of the kit's 1.8 V devices (nfet_01v8, pfet_01v8)"),
    (1.81, "supply.vdd = 1.81 V is above the 1.8 V rating of the kit's 1.8 V devices (nfet_01v8, pfet_01v8)"),
    (0.499, "supply.vdd = 0.499 is outside 0.5 to 1.8"),
    (float("inf"), "supply.vdd = inf is not a number"),
    ("1.8", "supply.vdd = '1.8' is not a number"),
])
def test_vdd_past_the_rating_or_under_the_least_is_named(spec_tables, vdd, words):
    spec_tables["supply"]["vdd"] = vdd
    if words is None:
        assert spec_file.parse(spec_tables).vdd == vdd
        return
    with pytest.raises(spec_file.SpecError) as error:
        spec_file.parse(spec_tables)
    assert str(error.value) == words


def _gbw_for_input_gm_id(tables, gm_id):
    """gm/ID1 = 4 pi GBW gbw_margin / ((1 + slew_margin) SR), solved for GBW in MHz."""
    choices, slew = tables["choices"], tables["targets"]["slew_rate_vus"]
    return gm_id * (1 + choices["slew_margin"]) * slew / (4 * math.pi * choices["gbw_margin"])


@pytest.mark.parametrize("gm_id, fits", [(24.97, True), (25.03, False), (3.003, True), (2.997, False)])
def test_input_gm_id_just_past_either_end_names_the_targets(spec_tables, gm_id, fits):
    spec_tables["targets"]["gbw_mhz"] = _gbw_for_input_gm_id(spec_tables, gm_id)
    spec = spec_file.parse(spec_tables)
    if fits:
        assert telescopic.input_gm_id(spec) == pytest.approx(gm_id, rel=1e-9)
        return
    with pytest.raises(telescopic.SizingStepError) as error:
        telescopic.input_gm_id(spec)
    assert "targets.gbw_mhz, targets.slew_rate_vus" in str(error.value)
    assert f"gm/ID of {gm_id:.3g} /V, outside 3 to 25" in str(error.value)


@pytest.mark.parametrize("key, value, words", [
    ("cc", 60.0, "cc = 60.0 fF is not a whole number of 12.500 fF units"),
    ("cs", 12.5, "cs = 12.5 fF is 1 units"),
    ("unit", 2.355, "unit = 2.355 um must be a multiple of 0.01 um"),
])
def test_capacitors_the_array_refuses_are_named_in_the_spec(spec_tables, key, value, words):
    spec_tables["choices"]["capacitors"][key] = value
    with pytest.raises(spec_file.SpecError) as error:
        spec_file.parse(spec_tables)
    assert "choices.capacitors do not make the capacitor array" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("key, value, words", [
    ("l", 0.15, None),
    ("l", 0.145, "l = 0.145 um is under the 0.15 um minimum of nfet_01v8"),
    ("switch_p", 0.42, None),
    ("switch_p", 0.415, "finger width 0.415 um is under the 0.42 um minimum of pfet_01v8"),
    ("clock_n", 0.4225, "w = 0.4225 um is off the 5 nm grid"),
    ("switch_n", "wide", "choices.switches.switch_n = 'wide' is not a number"),
])
def test_switch_sizes_past_the_kit_minimum_are_named_in_the_spec(spec_tables, key, value, words):
    spec_tables["choices"]["switches"][key] = value
    if words is None:
        spec = spec_file.parse(spec_tables)
        name = "switch_p" if key == "switch_p" else "switch_n"
        assert spec.switches[name][1 if key != "l" else 2] == value
        return
    with pytest.raises(spec_file.SpecError) as error:
        spec_file.parse(spec_tables)
    assert words in str(error.value)


def test_missing_switch_table_is_named(spec_tables):
    del spec_tables["choices"]["switches"]
    with pytest.raises(spec_file.SpecError, match="choices.switches"):
        spec_file.parse(spec_tables)


@pytest.mark.parametrize("name, source", [("m1", "the GBW and slew targets"), ("m5", "choices.bias_current_ua")])
def test_a_gm_id_that_the_flow_would_ignore_is_refused(spec_tables, name, source):
    spec_tables["choices"][name]["gm_id"] = 12
    with pytest.raises(spec_file.SpecError) as error:
        spec_file.parse(spec_tables)
    assert str(error.value) == f"choices.{name}.gm_id would be ignored: the gm/ID of {name} follows from {source}"


def test_a_spec_that_is_a_folder_is_named(tmp_path, capsys, lut_folder):
    code, out = _size(tmp_path, lut_folder, tmp_path)
    assert code == 1 and not out.exists()
    assert f"spec file {tmp_path} is a folder, not a file" in capsys.readouterr().err


# the gates of the stack against the area target

def _parts(m3_fingers, m4_fingers):
    return {
        "m1": telescopic.Part("nfet_01v8_lvt", 1.0, 12), "m2": telescopic.Part("nfet_01v8", 0.5, 16),
        "m3": telescopic.Part("pfet_01v8", 0.5, m3_fingers), "m4": telescopic.Part("pfet_01v8", 1.0, m4_fingers),
    }


def _gate_total(parts):
    return 2 * sum(part.w_um * part.length_um for part in parts.values())


@pytest.mark.parametrize("scale, fits", [(1.001, True), (0.999, False)])
def test_gate_area_just_over_the_target_stops_the_flow(spec_tables, scale, fits):
    parts = _parts(16, 24)
    spec_tables["targets"]["area_um2"] = _gate_total(parts) * scale
    spec = spec_file.parse(spec_tables)
    density = dict.fromkeys(parts, 1.0)
    if fits:
        telescopic.check_gate_area(spec, parts, density)
        return
    with pytest.raises(telescopic.SizingStepError, match="more than targets.area_um2"):
        telescopic.check_gate_area(spec, parts, density)


@pytest.mark.parametrize("m3_fingers, m4_fingers, largest", [(1000, 24, "m3 with 1000"), (16, 1000, "m4 with 1000")])
def test_gate_area_names_the_largest_device_in_either_order(spec_tables, m3_fingers, m4_fingers, largest):
    parts = _parts(m3_fingers, m4_fingers)
    density = dict.fromkeys(parts, 1.0)
    spec = spec_file.parse(spec_tables)
    for order in (parts, dict(reversed(list(parts.items())))):
        with pytest.raises(telescopic.SizingStepError) as error:
            telescopic.check_gate_area(spec, order, density)
        assert f"the largest is {largest} fingers" in str(error.value)


def test_a_pmos_past_its_plateau_stops_at_the_area_target(tmp_path, capsys, lut_folder):
    code, out = _size(tmp_path, lut_folder, SPECS / "pmos_past_the_plateau.toml")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "more than targets.area_um2 = 3000" in error and "the largest is m3" in error


# --out that cannot take the file

def _fifo(tmp_path):
    path = tmp_path / "pipe"
    os.mkfifo(path)
    return path


def _under_a_file(tmp_path):
    (tmp_path / "plain").write_text("")
    return tmp_path / "plain" / "sizing.toml"


@pytest.mark.parametrize("out, words", [
    (lambda tmp_path: "", "--out . is a folder, not a file"),
    (lambda tmp_path: tmp_path, "is a folder, not a file"),
    (_fifo, "is not a regular file"),
    (_under_a_file, "cannot write"),
])
def test_an_out_that_cannot_take_the_file_is_named(tmp_path, capsys, lut_folder, out, words):
    before = set(tmp_path.iterdir())
    code, _ = _size(tmp_path, lut_folder, SPECS / "loose_area.toml", out(tmp_path))
    assert code == 1
    assert words in capsys.readouterr().err
    assert not [path for path in set(tmp_path.iterdir()) - before if path.name.endswith(".partial")]


# a design beyond the tables stops with a verdict or names its field

def test_a_bias_outside_the_tables_is_not_blamed_on_missing_tables(tmp_path, capsys, lut_folder):
    code, out = _size(tmp_path, lut_folder, SPECS / "vicm_above_stack.toml")
    assert code == 1 and not out.exists()
    error = capsys.readouterr().err
    assert "a bias they do not hold: VSB" in error and "make lut" not in error


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with vicm 1.3 V the budget reads M2 at VSB 1.24 V, past the tables' 1.2 V, "
    "and stops on the lookup instead of a does_not_fit verdict"))
def test_vicm_above_the_stack_gives_a_verdict(kit):
    result = headroom.budget(spec_file.load(SPECS / "vicm_above_stack.toml"), kit)
    assert result.word == "does_not_fit"


@pytest.mark.parametrize("case, field", [
    ("gain_floor_unreachable.toml", "targets.dc_gain_db"),
    ("tail_floor_unreachable.toml", "choices.tail_gm_ro"),
])
def test_a_floor_the_tables_never_reach_names_its_field(tmp_path, capsys, lut_folder, case, field):
    code, out = _size(tmp_path, lut_folder, SPECS / case)
    assert code == 1 and not out.exists()
    assert field in capsys.readouterr().err

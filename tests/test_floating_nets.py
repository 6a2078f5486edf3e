import subprocess
import sys

import pytest

from conftest import CASES, ROOT

CHECK = ROOT / "checks" / "floating_nets.py"
FLOATING = CASES / "floating"


def check(path, cell):
    result = subprocess.run([sys.executable, str(CHECK), str(path), cell], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("case, cell", [
    ("tied", "caps"),
    ("continued", "caps"),
    ("global_net", "load"),
    ("ground_capitals", "caps"),
    ("net_two_cases", "caps"),
    ("marker_under_limit", "caps"),
])
def test_a_net_with_a_dc_path_or_a_port_passes(case, cell):
    status, lines = check(FLOATING / f"{case}.spice", cell)
    assert status == 0 and lines == [f"floating_nets: PASS {cell}"]


@pytest.mark.parametrize("case, cell, nets", [
    ("dummy_free", "caps", ["net_26_75_1_775_m3"]),
    ("plate_free", "caps", ["net_4_01_8_16_m4"]),
    ("gate_only", "load", ["ctl"]),
    ("mos_dummy_loop", "input_pair", ["net_17_585_3_6"]),
    ("resistor_island", "caps", ["mid", "top"]),
    ("current_source", "cell", ["top"]),
    ("floating_metal", "cmfb_caps", ["net_10_4_2_6_m4"]),
    ("marker_at_limit", "caps", ["top"]),
    ("esd_nfet_gate", "cell", ["ctl"]),
    ("special_nfet_gate", "cell", ["ctl"]),
    ("dollar_in_name", "caps", ["top$1"]),
    ("semicolon_comment", "caps", ["dmy"]),
    ("spaced_params", "caps", ["dmy"]),
    ("spaced_port_param", "caps", ["dmy"]),
])
def test_a_net_with_no_dc_path_to_a_port_or_ground_fails(case, cell, nets):
    status, lines = check(FLOATING / f"{case}.spice", cell)
    assert status == 1
    assert lines[-1] == f"floating_nets: FAIL {cell}"
    assert [line.split(": ")[0] for line in lines[:-1]] == [f"{cell} {net}" for net in nets]


@pytest.mark.parametrize("case, cell, words", [
    ("unknown_element", "caps", "line 4: element q0 of an unknown kind"),
    ("three_plates", "caps", "line 3: x0 (sky130_fd_pr__cap_mim_m3_1) has 3 nets, not 2"),
    ("resistance_garbled", "caps", "line 4: resistance 'ten' is not a number"),
    ("ends_other_name", "caps", "line 4: .ends other closes .subckt caps"),
    ("second_cell_capitals", "caps", ".subckt caps is defined 2 times"),
    ("subcircuit_unit", "caps", "x1 calls .subckt unit"),
    ("varactor_gate", "caps", "which the check does not read"),
    ("vpp_plate", "caps", "which the check does not read"),
    ("no_ends", "caps", ".subckt caps has no .ends"),
    ("empty", "caps", ".subckt caps holds no element"),
    ("tied", "other_cell", "no .subckt other_cell"),
    ("not_utf8", "caps", "codec can't decode"),
    ("missing", "caps", "No such file"),
])
def test_input_that_cannot_be_read_is_an_error(case, cell, words):
    status, lines = check(FLOATING / f"{case}.spice", cell)
    assert status == 2
    assert lines[-1] == "floating_nets: ERROR"
    assert words in lines[0]


def test_a_call_without_its_arguments_is_an_error():
    result = subprocess.run([sys.executable, str(CHECK), str(FLOATING / "tied.spice")], capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

CHECK = ROOT / "checks" / "floating_nets.py"
FLOATING = CASES / "floating"


def check(path, cell):
    result = subprocess.run([sys.executable, str(CHECK), str(path), cell], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("case, cell", [("tied", "caps"), ("continued", "caps")])
def test_a_net_with_a_dc_path_or_a_port_passes(case, cell):
    status, lines = check(FLOATING / f"{case}.spice", cell)
    assert status == 0 and lines == [f"floating_nets: PASS {cell}"]


@pytest.mark.parametrize("case, cell, net", [
    ("dummy_free", "caps", "net_26_75_1_775_m3"),
    ("plate_free", "caps", "net_4_01_8_16_m4"),
    ("gate_only", "load", "ctl"),
])
def test_a_net_reached_only_through_plates_or_gates_fails(case, cell, net):
    status, lines = check(FLOATING / f"{case}.spice", cell)
    assert status == 1
    assert lines[-1] == f"floating_nets: FAIL {cell}"
    assert [line.split(":")[0] for line in lines[:-1]] == [f"{cell} {net}"]


@pytest.mark.parametrize("case, cell, words", [
    ("unknown_element", "caps", "line 4: element Q0 of an unknown kind"),
    ("three_plates", "caps", "line 3: X0 is a capacitor with 3 nets"),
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

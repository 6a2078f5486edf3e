import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, SIZING

sys.path.insert(0, str(ROOT / "benches"))

import cmfb_probe  # noqa: E402
from arcgm import benches  # noqa: E402

PROBE = ROOT / "benches" / "cmfb_probe.py"
CMFB = CASES / "cmfb"
NETLISTS = ROOT / "build" / "netlist"


def schematic():
    return "".join((NETLISTS / f"{cell}.spice").read_text() for cell in benches.CELLS)


def changed(before, after):
    """Indices of the lines that differ, for two texts of the same number of lines."""
    before, after = before.splitlines(), after.splitlines()
    assert len(before) == len(after)
    return [index for index, (old, new) in enumerate(zip(before, after)) if old != new]


# schematic

def load_gates():
    """Both sides' M4 fingers, as the committed sizing file gives them."""
    return 2 * tomllib.loads(SIZING.read_text())["device"]["m4"]["fingers"]


def test_the_schematic_moves_exactly_the_m4_gates():
    loads = [line.split() for line in (NETLISTS / "pload_array.spice").read_text().splitlines() if line.startswith("X")]
    _, moved = cmfb_probe.probe(schematic())
    expected = [f"Xpload_array.{fields[0]}" for fields in loads if fields[0].startswith("XM4")]
    assert len(expected) == load_gates()
    assert moved == expected


def test_the_schematic_changes_only_the_loads_instance():
    text = schematic()
    probed, _ = cmfb_probe.probe(text)
    lines, new = text.splitlines(), probed.splitlines()
    at = lines.index("Xpload_array outp outn vcasp cmfb vdd pload_array")
    loads = [line.split() for line in (NETLISTS / "pload_array.spice").read_text().splitlines() if line.startswith("X")]
    assert new[:at] == lines[:at]
    assert new[at + len(loads):] == lines[at + 1:]

    # the ports keep their names here, yp and yn take the instance's prefix, the M4 gates the new net
    for fields, line in zip(loads, new[at:at + len(loads)]):
        nets = [f"Xpload_array.{net}" if net in ("yp", "yn") else net for net in fields[1:5]]
        if fields[0].startswith("XM4"):
            nets[1] = "cmfb_gate"
        assert line.split() == [f"Xpload_array.{fields[0]}", *nets, *fields[5:]]


def test_the_schematic_keeps_cmfb_on_the_capacitors_and_switches():
    probed, _ = cmfb_probe.probe(schematic())
    users = [line.split()[0] for line in probed.splitlines() if "cmfb_gate" in line.split()]
    assert len(users) == load_gates() and all(name.startswith("Xpload_array.XM4") for name in users)
    assert "Xcmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom cmfb_caps" in probed.splitlines()


# flat netlists as Magic writes them

@pytest.mark.parametrize("case, moved", [
    ("flat", ["X0", "X3", "X11"]),
    ("flat_rc", ["X0", "X1"]),
])
def test_a_flat_netlist_moves_only_the_gate_field_of_the_loads(case, moved):
    text = (CMFB / f"{case}.spice").read_text()
    probed, found = cmfb_probe.probe(text)
    assert found == moved
    lines, new = text.splitlines(), probed.splitlines()
    indices = changed(text, probed)
    assert [lines[index].split()[0] for index in indices] == moved
    for index in indices:
        old, fresh = lines[index].split(), new[index].split()
        assert fresh[2] == "cmfb_gate" and old[2].startswith("cmfb")
        assert fresh[:2] + fresh[3:] == old[:2] + old[3:]


def test_a_gate_on_a_continuation_line_moves_and_the_comments_stay():
    text = (CMFB / "continued.spice").read_text()
    probed, moved = cmfb_probe.probe(text)
    assert moved == ["X0"]
    assert changed(text, probed) == [4]
    assert probed.splitlines()[4] == "+ cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8"


def test_loads_two_levels_down_are_written_out_and_the_capacitors_stay():
    probed, moved = cmfb_probe.probe((CMFB / "nested.spice").read_text())
    assert moved == ["Xloads.Xleft.XM4_0", "Xloads.Xright.XM4_0"]
    lines = probed.splitlines()
    assert "Xloads.Xleft.XM4_0 Xloads.Xleft.y cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5" in lines
    assert "Xloads.Xright.XM3_0 outn Xloads.Xright.bias Xloads.Xright.y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5" in lines
    assert "C.Xloads.Xleft.Cy Xloads.Xleft.y 0 1f" in lines
    assert "Xcaps outp outn cmfb caps" in lines
    assert not any(line.startswith("Xloads outp") for line in lines)


# inputs that must stop the probe

@pytest.mark.parametrize("case, words", [
    ("no_cmfb", "has no net cmfb"),
    ("no_gate", "no MOS gate of .subckt telescopic_ota is on cmfb"),
    ("three_nets", "line 4: X1 (sky130_fd_pr__pfet_01v8) has 3 nets, not d g s b"),
    ("capacitance_garbled", "line 4: C0 is not `Cname net net value`"),
    ("unknown_element", "line 4: Q0 is an element of a kind that the probe does not read"),
    ("unknown_subcircuit", "Xpload_array calls pload_array, which is neither a kit device nor a .subckt"),
    ("no_ends", ".subckt telescopic_ota has no .ends"),
    ("gate_net_taken", "already has a net cmfb_gate"),
    ("parameters", "Xloads passes parameters"),
])
def test_an_input_that_the_probe_cannot_serve_is_an_error(case, words):
    with pytest.raises(cmfb_probe.ProbeError, match=re.escape(words)):
        cmfb_probe.probe((CMFB / f"{case}.spice").read_text())


def test_a_netlist_without_the_cell_is_an_error():
    with pytest.raises(cmfb_probe.ProbeError, match="no .subckt telescopic_ota"):
        cmfb_probe.probe((CMFB / "nested.spice").read_text().replace("telescopic_ota", "other"))


@pytest.mark.parametrize("case, status", [("flat", 0), ("no_cmfb", 1), ("three_nets", 1), ("no_gate", 1)])
def test_the_command_exits_non_zero_on_an_error(tmp_path, case, status):
    output = tmp_path / "probed.spice"
    result = subprocess.run([sys.executable, str(PROBE), str(CMFB / f"{case}.spice"), str(output)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr
    assert output.is_file() == (status == 0)

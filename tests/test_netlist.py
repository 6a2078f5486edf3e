import json
import re

import pytest

from arcgm import cli, netlist
from conftest import CASES


@pytest.mark.parametrize("cell, device, names", [
    ("input_pair", "m1", ["XM1A", "XM1B"]),
    ("ncascode_array", "m2", ["XM2A", "XM2B"]),
])
def test_devices_carry_the_sizing(cell, device, names, sizing):
    text = netlist.render(cell, sizing)
    table = sizing["device"][device]
    for name in names:
        line = next(l for l in text.splitlines() if l.startswith(name + " "))
        assert f"sky130_fd_pr__{table['model']} " in line
        assert f"W={table['w']} " in line
        assert f"L={table['l']} " in line
        assert line.endswith(f"nf={table['fingers']}")


def test_sizing_change_reaches_the_netlist(sizing):
    changed = json.loads(json.dumps(sizing))
    changed["device"]["m2"].update(w=16.0, l=0.6)
    assert "W=16.0 L=0.6 nf=4" in netlist.render("ncascode_array", changed)


@pytest.mark.parametrize("cell, ports", [
    ("input_pair", "inp inn xp xn tail vss"),
    ("ncascode_array", "xp xn outp outn vcasn vss"),
])
def test_subcircuit_ports_and_no_multiplier(cell, ports, sizing):
    text = netlist.render(cell, sizing)
    assert f".subckt {cell} {ports}" in text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert text.rstrip().endswith(f".ends {cell}")


def test_bad_sizing_stops_the_netlist(tmp_path, capsys):
    status = cli.main(["netlist", "ncascode_array", "--sizing", str(CASES / "sizing" / "zero_fingers.toml"), "--out", str(tmp_path)])
    assert status == 1
    assert "m2" in capsys.readouterr().err
    assert not (tmp_path / "ncascode_array.spice").exists()

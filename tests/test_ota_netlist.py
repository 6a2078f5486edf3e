import json
import re

import pytest

from arcgm import cli, netlist, sizing as sizing_file
from conftest import SIZING

PORTS = "vdd vss inp inn outp outn ibias vcm ph1 ph2"
CELLS = {
    "input_pair": "inp inn xp xn tail vss",
    "ncascode_array": "xp xn outp outn vcasn vss",
    "pload_array": "outp outn vcasp cmfb vdd",
    "tail_bias": "ibias tail vcasn vcasp vbref vdd vss",
    "cmfb_caps": "outp outn cmfb csp_top csp_bottom csn_top csn_bottom",
    "cmfb_switches": "ph1 ph2 vcm vbref outp outn cmfb csp_top csp_bottom csn_top csn_bottom vdd vss",
}


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


def test_each_cell_once_on_its_own_ports(sizing):
    text = netlist.render("telescopic_ota", sizing)
    assert subcircuit_ports(text, "telescopic_ota") == PORTS.split()
    calls = [line.split() for line in text.splitlines() if line[:1] == "X"]
    assert sorted(call[-1] for call in calls) == sorted(CELLS)
    for call in calls:
        cell = call[-1]
        assert call[0] == f"X{cell}"
        assert call[1:-1] == CELLS[cell].split(), cell
        assert call[1:-1] == subcircuit_ports(netlist.render(cell, sizing), cell), cell
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_every_inner_net_joins_two_cells_or_more(sizing):
    text = netlist.render("telescopic_ota", sizing)
    nets = [net for line in text.splitlines() if line[:1] == "X" for net in line.split()[1:-1]]
    inner = set(nets) - set(PORTS.split())
    assert {net for net in inner if nets.count(net) < 2} == set()


def test_operating_point_follows_the_sizing_file(sizing, tmp_path):
    changed = json.loads(json.dumps(sizing))
    changed["operating_point"].update(vicm=0.85, vocm=1.1, ibias_ua=4.25)
    netlist.write("telescopic_ota", changed, tmp_path)
    text = (tmp_path / "telescopic_ota.operating_point.spice").read_text()
    assert ".param vicm=0.85 vocm=1.1 ibias=4.25u" in text


@pytest.mark.parametrize("key, value", [("vicm", None), ("vdd", None), ("vocm", "1.05"), ("ibias_ua", 0),
                                        ("vicm", 1.2), ("vocm", 1.8)])
def test_a_bad_operating_point_stops_the_netlist(sizing, key, value):
    changed = json.loads(json.dumps(sizing))
    if value is None:
        del changed["operating_point"][key]
    else:
        changed["operating_point"][key] = value
    with pytest.raises(sizing_file.SizingError):
        netlist.render("telescopic_ota", changed)


def test_a_bad_device_stops_the_whole_ota_and_removes_its_views(tmp_path, capsys):
    text = SIZING.read_text()
    switch = text.index("[device.switch_p]")
    fingers = text.index("fingers = 1", switch)
    path = tmp_path / "sizing.toml"
    path.write_text(text[:fingers] + "fingers = 0" + text[fingers + len("fingers = 1"):])
    out = tmp_path / "out"
    out.mkdir()
    for name in ("telescopic_ota.spice", "telescopic_ota.operating_point.spice"):
        (out / name).write_text("* from an earlier sizing\n")

    status = cli.main(["netlist", "telescopic_ota", "--sizing", str(path), "--out", str(out)])
    assert status == 1
    assert "switch_p" in capsys.readouterr().err
    assert sorted(out.iterdir()) == []

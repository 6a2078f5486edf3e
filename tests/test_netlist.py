import json
import re

import pytest

from arcgm import cli, netlist
from arcgm.layout import junctions
from conftest import CASES


SIDES = {
    "input_pair": {"XM1A": ("m1", "xp inp tail vss"), "XM1B": ("m1", "xn inn tail vss")},
    "ncascode_array": {"XM2A": ("m2", "outp vcasn xp vss"), "XM2B": ("m2", "outn vcasn xn vss")},
}


def instances(text):
    """Fields of every instance line by its name; a name written twice fails."""
    found = {}
    for line in text.splitlines():
        if line[:1].upper() == "X":
            name, *fields = line.split()
            assert name not in found, f"{name} is written twice"
            found[name] = fields
    return found


def subcircuit(text):
    return next(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))


def assert_fingers(text, sides, sizing):
    """Each side once per finger, at the finger width with nf=1, on the side's own nodes, with the drain
    and source junctions that the drawn cell gives that instance (AD, AS in um2, PD, PS in um)."""
    found = instances(text)
    expected = {f"{side}_{finger}" for side, (device, _) in sides.items()
                for finger in range(sizing["device"][device]["fingers"])}
    assert set(found) == expected
    drawn = junctions.cell_junctions(subcircuit(text), sizing)

    for side, (device, nodes) in sides.items():
        table = sizing["device"][device]
        total = 0.0
        for finger in range(table["fingers"]):
            name = f"{side}_{finger}"
            fields = found[name]
            assert fields[:5] == [*nodes.split(), f"sky130_fd_pr__{table['model']}"], side
            values = dict(field.split("=") for field in fields[5:])
            assert len(values) == len(fields) - 5, f"{name} gives a value twice"
            assert set(values) == {"W", "L", "nf", "AD", "AS", "PD", "PS"}, side
            assert float(values["W"]) == pytest.approx(table["w"] / table["fingers"]), side
            assert float(values["L"]) == pytest.approx(table["l"]), side
            assert values["nf"] == "1", side
            junction = drawn[name]
            for key, value in (("AD", junction.ad), ("AS", junction.as_), ("PD", junction.pd), ("PS", junction.ps)):
                assert float(values[key]) == pytest.approx(value, rel=1e-8), (name, key)
            # an area is never empty, and a perimeter holds at least the gate edge, as permod = 1 wants
            assert float(values["AD"]) > 0 and float(values["AS"]) > 0, name
            assert min(float(values["PD"]), float(values["PS"])) >= float(values["W"]), name
            total += float(values["W"])
        assert total == pytest.approx(table["w"]), side


@pytest.mark.parametrize("cell", sorted(SIDES))
def test_every_finger_is_its_own_instance(cell, sizing):
    assert_fingers(netlist.render(cell, sizing), SIDES[cell], sizing)


def test_sizing_change_reaches_the_netlist(first_estimate):
    changed = json.loads(json.dumps(first_estimate))
    changed["device"]["m1"].update(w=36.0, fingers=12)
    changed["device"]["m2"].update(w=16.0, l=0.6)
    for cell in SIDES:
        assert_fingers(netlist.render(cell, changed), SIDES[cell], changed)
    assert netlist.render("ncascode_array", changed).count("W=4.0 L=0.6 nf=1 AD=") == 8
    assert "XM1B_11 " in netlist.render("input_pair", changed)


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

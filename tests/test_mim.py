import json
import os
import re
import shutil
import subprocess

import pytest

from arcgm import cli, layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout import mim
from conftest import ROOT
from test_layout import assert_pins, boxes, read_top

PORTS = {"outp": 71, "outn": 71, "csp_top": 71, "csn_top": 71, "csp_bottom": 69, "csn_bottom": 69, "cmfb": 69}
CAPM = (89, 44)


def with_capacitors(sizing, **values):
    changed = json.loads(json.dumps(sizing))
    changed["capacitors"].update(values)
    return changed


@pytest.fixture
def written(sizing, tmp_path):
    return read_top(layout.write("cmfb_caps", sizing, tmp_path))


# footprint

def test_footprint_equals_gds_bounding_box(sizing, written):
    (x0, y0), (x1, y1) = written.bounding_box()
    assert layout.footprint("cmfb_caps", sizing) == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def test_footprint_against_hand_calculation(sizing):
    # 2.35 um units 1.8 um apart: six core columns and two dummy columns, two core rows and two dummy rows
    pitch = 2.35 + 1.8
    width = 8 * pitch - 1.8
    height = 4 * pitch - 1.8
    # each band starts 1.53 um past the dummy plates (capm.11, then a via3 in met3), buses 0.7 um apart, 0.2 um half width
    top_band = 1.53 + 4 * 0.7 + 0.2
    bottom_band = 1.53 + 2 * 0.7 + 0.2
    # side connectors: met3 1.53 um past the dummy plates, met1 0.7 um further, 0.16 um half width
    sides = 2 * (1.53 + 0.7 + 0.16)
    area = (width + sides) * (height + top_band + bottom_band)
    assert layout.footprint("cmfb_caps", sizing) == pytest.approx(area, abs=1e-6)


# units

def test_every_unit_is_one_size_on_a_full_grid(sizing, written):
    caps = sizing_file.capacitors(sizing)
    plates = boxes(written, *CAPM)
    side = caps.side_um
    assert all(x1 - x0 == pytest.approx(side) and y1 - y0 == pytest.approx(side) for (x0, y0), (x1, y1) in plates)
    pitch = side + mim.UNIT_GAP / 1000
    columns = {round(x0 / pitch) for (x0, _), _ in plates}
    rows = {round(y0 / pitch) for (_, y0), _ in plates}
    # the core holds Cs twice a side in split columns and Cc in whole columns, inside one ring of dummies
    core_columns = caps.cc_units + 2
    assert columns == set(range(-1, core_columns + 1))
    assert rows == {-1, 0, 1, 2}
    assert len(plates) == len(columns) * len(rows)


@pytest.mark.parametrize("cc", [50.0, 100.0])
def test_each_capacitor_is_common_centroid(cc, sizing):
    drawing = layout.build("cmfb_caps", with_capacitors(sizing, cc=cc))
    units = drawing.capacitors
    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    every = [centre(unit["box"]) for unit in units]
    middle = (sum(x for x, _ in every) / len(every), sum(y for _, y in every) / len(every))
    counts = {}
    for pair in {(unit["top"], unit["bottom"]) for unit in units}:
        mine = [centre(unit["box"]) for unit in units if (unit["top"], unit["bottom"]) == pair]
        counts[pair] = len(mine)
        assert sum(x for x, _ in mine) / len(mine) == pytest.approx(middle[0]), pair
        assert sum(y for _, y in mine) / len(mine) == pytest.approx(middle[1]), pair
    caps = sizing_file.capacitors(with_capacitors(sizing, cc=cc))
    assert counts == {
        ("outp", "cmfb"): caps.cc_units, ("outn", "cmfb"): caps.cc_units,
        ("csp_top", "csp_bottom"): 2, ("csn_top", "csn_bottom"): 2,
    }


def test_every_port_is_a_pin_on_metal(written):
    assert_pins(written, PORTS)


def test_no_ring_sidecar_is_written(sizing, tmp_path):
    (tmp_path / "cmfb_caps.rings.json").write_text("{}")
    layout.write("cmfb_caps", sizing, tmp_path)
    assert not (tmp_path / "cmfb_caps.rings.json").exists()


# netlist

def test_netlist_has_one_device_a_unit_top_plate_first(sizing):
    text = netlist.render("cmfb_caps", sizing)
    assert ".subckt cmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    pairs = [tuple(fields[1:3]) for fields in devices]
    assert pairs.count(("outp", "cmfb")) == 4 and pairs.count(("outn", "cmfb")) == 4
    assert pairs.count(("csp_top", "csp_bottom")) == 2 and pairs.count(("csn_top", "csn_bottom")) == 2
    assert len(devices) == 12
    assert all(fields[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=2.35", "L=2.35"] for fields in devices)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


# values the array can't make

@pytest.mark.parametrize("values, words", [
    ({"cc": 50.55}, ["cc = 50.55 fF", "not a whole number", "1%"]),
    ({"cc": 49.49}, ["cc = 49.49 fF", "not a whole number"]),
    ({"cc": 37.5}, ["cc = 37.5 fF", "multiple of 4"]),
    ({"cs": 37.5}, ["cs = 37.5 fF", "multiple of 2"]),
    ({"cs": 50.0}, ["cs = 50.0 fF", "exactly 2"]),
    ({"cc": 0}, ["cc = 0", "positive"]),
    ({"cc": "50"}, ["cc = '50'", "positive"]),
    ({"unit": 0.995}, ["unit = 0.995", "1 um minimum"]),
    ({"unit": "2.35"}, ["unit = '2.35'", "not a number"]),
    ({"unit": 2.351}, ["unit = 2.351", "grid"]),
])
def test_a_value_past_a_limit_is_refused(values, words, sizing):
    with pytest.raises(sizing_file.SizingError) as error:
        sizing_file.capacitors(with_capacitors(sizing, **values))
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("values", [{"cc": 50.5}, {"cc": 49.51}, {"unit": 1.0, "cc": 10.58, "cs": 5.29}])
def test_a_value_just_inside_a_limit_is_drawn(values, sizing):
    changed = with_capacitors(sizing, **values)
    assert sizing_file.capacitors(changed).cs_units == 2
    assert layout.footprint("cmfb_caps", changed) > 0


@pytest.mark.parametrize("key", ["unit", "cc", "cs"])
def test_a_missing_value_is_named(key, sizing):
    changed = json.loads(json.dumps(sizing))
    del changed["capacitors"][key]
    with pytest.raises(sizing_file.SizingError, match=f"capacitors: {key} is missing"):
        sizing_file.capacitors(changed)


def test_a_refused_value_writes_no_view(sizing, tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    text = (ROOT / "designs" / "telescopic_ota" / "sizing.toml").read_text()
    bad.write_text(text.replace("cc = 50.0", "cc = 51.0"))
    for command in ("layout", "netlist"):
        status = cli.main([command, "cmfb_caps", "--sizing", str(bad), "--out", str(tmp_path / command)])
        assert status == 1
        assert "cc = 51.0 fF" in capsys.readouterr().err
        assert not list((tmp_path / command).glob("cmfb_caps.*")) if (tmp_path / command).exists() else True


# the unit value against a second simulation

def test_unit_capacitance_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's models can't be found"
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "unit.sp"
    deck.write_text(
        "* one cap_mim_m3_1 unit driven at 1 MHz\n"
        f".lib {library} tt\n"
        "XC1 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35\n"
        "V1 top 0 DC 0 AC 1\n"
        ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
        "let farad = abs(i(V1))/(2*pi*1e6)\nprint farad\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.search(r"^farad = ([0-9.eE+-]+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    assert float(found.group(1)) * 1e15 == pytest.approx(sizing_file.unit_capacitance_ff(2350), rel=0.005)


# the planted plate short

def test_plate_short_bridges_plates_on_outp_and_outn(sizing, tmp_path, python_exe):
    gds = layout.write("cmfb_caps", sizing, tmp_path)
    before = {tuple(map(tuple, box)) for box in boxes(read_top(gds), *CAPM)}
    result = subprocess.run([python_exe, str(ROOT / "tests" / "faults" / "cmfb_plate_short.py"), str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    after = {tuple(map(tuple, box)) for box in boxes(read_top(gds), *CAPM)}
    (bridge,) = after - before
    (bx0, by0), (bx1, by1) = bridge

    # the shapes it touches, and their nets as the generator drew them
    touched = [
        unit for unit in layout.build("cmfb_caps", sizing).capacitors
        if unit["box"][1] / 1000 == pytest.approx(by0) and unit["box"][3] / 1000 == pytest.approx(by1)
        and (unit["box"][2] / 1000 == pytest.approx(bx0) or unit["box"][0] / 1000 == pytest.approx(bx1))
    ]
    assert len(touched) == 2
    # two plates on cmfb would be one net already, and LVS could not see the short
    assert {unit["top"] for unit in touched} == {"outp", "outn"}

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
    # 2.35 um units 1.48 um apart (capm.2b with capm.3 on both plates): six columns and two rows
    pitch = 2.35 + 1.48
    width = 6 * pitch - 1.48
    height = 2 * pitch - 1.48
    # each band starts 1.53 um past the plates (capm.11, then a via3 in met3), two buses 0.7 um apart, 0.2 um half width
    band = 1.53 + 2 * 0.7 + 0.2
    # side connectors: met3 1.53 um past the plates, met1 0.7 um further, 0.16 um half width
    sides = 2 * (1.53 + 0.7 + 0.16)
    area = (width + sides) * (height + 2 * band)
    assert layout.footprint("cmfb_caps", sizing) == pytest.approx(area, abs=1e-6)
    assert area < 400


# units

def test_every_unit_is_one_size_on_a_full_grid(sizing, written):
    caps = sizing_file.capacitors(sizing)
    plates = boxes(written, *CAPM)
    side = caps.side_um
    assert all(x1 - x0 == pytest.approx(side) and y1 - y0 == pytest.approx(side) for (x0, y0), (x1, y1) in plates)
    pitch = side + mim.UNIT_GAP / 1000
    columns = {round(x0 / pitch) for (x0, _), _ in plates}
    rows = {round(y0 / pitch) for (_, y0), _ in plates}
    # Cs twice a side in split columns at the ends and Cc in whole columns, with no dummy unit
    assert columns == set(range(caps.cc_units + 2))
    assert rows == {0, 1}
    assert len(plates) == len(columns) * len(rows) == len(layout.build("cmfb_caps", sizing).capacitors)


def neighbourhood(box, others, pitch):
    """Offsets of the plates around a unit, in pitches, taken the same under a mirror in x or in y."""
    x0, y0 = box[0], box[1]
    offsets = {
        (round((other[0] - x0) / pitch), round((other[1] - y0) / pitch))
        for other in others if other != box
        and abs(other[0] - x0) <= 1.5 * pitch and abs(other[1] - y0) <= 1.5 * pitch
    }
    images = [{(sx * dx, sy * dy) for dx, dy in offsets} for sx in (1, -1) for sy in (1, -1)]
    return min(tuple(sorted(image)) for image in images)


def halves(units, pitch):
    every = [unit["box"] for unit in units]
    found = {}
    for unit in units:
        found.setdefault(unit["top"], []).append(neighbourhood(unit["box"], every, pitch))
    return {net: sorted(shapes) for net, shapes in found.items()}


def test_both_halves_of_each_capacitor_see_the_same_neighbours(sizing):
    # An edge unit etches unlike an inner one. That cancels between two halves only where
    # each unit of one half has a unit of the other with the same plates around it.
    drawing = layout.build("cmfb_caps", sizing)
    pitch = sizing_file.capacitors(sizing).side + mim.UNIT_GAP
    found = halves(drawing.capacitors, pitch)
    assert found["outp"] == found["outn"]
    assert found["csp_top"] == found["csn_top"]


def bottom_plates_around(unit, units, pitch):
    """Nets of the bottom plates next to a unit, by offset in pitches."""
    x0, y0 = unit["box"][0], unit["box"][1]
    around = {}
    for other in units:
        dx, dy = round((other["box"][0] - x0) / pitch), round((other["box"][1] - y0) / pitch)
        if other is not unit and abs(dx) <= 1 and abs(dy) <= 1:
            around[dx, dy] = "cmfb" if other["bottom"] == "cmfb" else "other"
    images = [tuple(sorted(((sx * dx, sy * dy), net) for (dx, dy), net in around.items())) for sx in (1, -1) for sy in (1, -1)]
    return min(images)


@pytest.mark.xfail(strict=True, reason="the outer Cc columns, on outn, have a Cs unit on another bottom plate beside them; "
                   "listed in doc/misses.rst")
def test_both_halves_of_cc_see_the_same_bottom_plates_around(sizing):
    units = layout.build("cmfb_caps", sizing).capacitors
    pitch = sizing_file.capacitors(sizing).side + mim.UNIT_GAP
    found = {net: sorted(bottom_plates_around(unit, units, pitch) for unit in units if unit["top"] == net)
             for net in ("outp", "outn")}
    assert found["outp"] == found["outn"]


def test_an_unequal_neighbourhood_is_told_apart(sizing):
    drawing = layout.build("cmfb_caps", sizing)
    pitch = sizing_file.capacitors(sizing).side + mim.UNIT_GAP
    units = [dict(unit) for unit in drawing.capacitors]
    # move one outp unit out to the array's corner, in both orders of the list
    target = next(unit for unit in units if unit["top"] == "outp")
    x0, y0, x1, y1 = target["box"]
    right = max(unit["box"][2] for unit in units)
    target["box"] = (right + pitch - (x1 - x0), y0, right + pitch, y1)
    for order in (units, units[::-1]):
        found = halves(order, pitch)
        assert found["outp"] != found["outn"]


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
    ({"unit": 2.345, "cc": 49.8002, "cs": 24.9001}, ["unit = 2.345", "multiple of 0.01 um"]),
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


# bus levels in the bands

@pytest.mark.parametrize("gap, levels", [(mim.BUS_SPACE, {"a": 1, "b": 1}), (mim.BUS_SPACE - 5, {"a": 1, "b": 2})])
def test_buses_share_a_level_only_at_their_spacing(gap, levels):
    spans = {"a": (0, 1000), "b": (1000 + gap, 3000)}
    assert mim.pack(spans) == levels
    assert mim.pack(dict(reversed(spans.items()))) == levels


@pytest.mark.parametrize("reverse", [False, True])
def test_a_bus_takes_the_lowest_free_level(reverse):
    # c overlaps a only, so it drops back to level 1 beside b once a's level is full
    spans = {"a": (0, 5000), "b": (1000, 2000), "c": (5000 + mim.BUS_SPACE, 9000), "d": (1500, 9000)}
    items = list(spans.items())
    found = mim.pack(dict(items[::-1] if reverse else items))
    assert found == {"a": 1, "b": 2, "c": 1, "d": 3}


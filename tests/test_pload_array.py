import json
import re

import pytest

from arcgm import cli, layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout.rings import RING_WIDTH

from test_layout import assert_pins, boxes, overlap, read_top
from test_netlist import assert_fingers

PORTS = {"outp": 69, "outn": 69, "vcasp": 69, "cmfb": 69, "vdd": 68}

REFUSED_SIZING = """
[device.m3]
model = "{m3_model}"
w = {m3_w}
l = 0.5
fingers = 8

[device.m4]
model = "pfet_01v8"
w = 24.0
l = 1.0
fingers = 8
"""


@pytest.fixture
def written(sizing, tmp_path):
    return read_top(layout.write("pload_array", sizing, tmp_path))


def gates_by_row(top):
    """Gate (width, height) of each diffusion row, bottom row first."""
    rows = {}
    diffusion = boxes(top, 65, 20)
    for poly in boxes(top, 66, 20):
        for diff in diffusion:
            width, height = overlap(poly, diff)
            if width > 0 and height > 0:
                rows.setdefault(round(diff[0][1], 3), []).append((width, height))
    return [rows[y] for y in sorted(rows)]


def diffusion_centres(top):
    rows = {}
    for (x0, y0), (x1, _) in boxes(top, 65, 20):
        low, high = rows.get(round(y0, 3), (x0, x1))
        rows[round(y0, 3)] = (min(low, x0), max(high, x1))
    return [(x0 + x1) / 2 for _, (x0, x1) in sorted(rows.items())]


# drawn as sized

def test_footprint_equals_gds_bounding_box(sizing, tmp_path):
    area = layout.footprint("pload_array", sizing)
    (x0, y0), (x1, y1) = read_top(layout.write("pload_array", sizing, tmp_path)).bounding_box()
    assert area == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def test_gates_match_the_sizing(sizing, written):
    cascode, load = gates_by_row(written)
    for gates, name in ((cascode, "m3"), (load, "m4")):
        part = sizing_file.device(sizing, name)
        assert len(gates) == 2 * part.fingers + 2, name
        assert all(w == pytest.approx(part.l_um) for w, _ in gates), name
        assert all(h == pytest.approx(part.finger_width / 1000) for _, h in gates), name


def test_rows_share_a_centre(written):
    cascode, load = diffusion_centres(written)
    assert cascode == pytest.approx(load, abs=0.005)


# ports and the vdd tie

def test_ports_are_pins_on_metal_and_nothing_else_is_labelled(written):
    assert_pins(written, PORTS)


def test_cascode_pins_sit_below_the_load_row(written):
    labels = {label.text: label.origin[1] for label in written.labels}
    load_bottom = max(y0 for (_, y0), _ in boxes(written, 65, 20))
    for name in ("outp", "outn", "vcasp"):
        assert labels[name] < load_bottom, name
    assert labels["cmfb"] > load_bottom


def test_load_sources_reach_the_ring_metal(written):
    left = min(x0 for (x0, _), _ in boxes(written, 65, 44))
    right = left + RING_WIDTH / 1000
    vias = boxes(written, 68, 44)
    assert any(left < x0 and x1 < right for (x0, _), (x1, _) in vias)


# guard ring

def test_rings_json_declares_one_pmos_group_on_vdd(sizing, tmp_path):
    layout.write("pload_array", sizing, tmp_path)
    data = json.loads((tmp_path / "pload_array.rings.json").read_text())
    assert data["cell"] == "pload_array"
    (group,) = data["groups"]
    assert (group["name"], group["kind"], group["net"]) == ("m3_m4", "pmos", "vdd")


def test_ring_passes_the_check(sizing, tmp_path, ring_check):
    gds = layout.write("pload_array", sizing, tmp_path)
    result = ring_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "m3_m4 pmos vdd: inside N+ ring on vdd" in result.stdout
    assert result.stdout.strip().endswith("guard_ring: PASS")


# netlist

def test_subcircuit_ports_devices_and_no_multiplier(sizing):
    text = netlist.render("pload_array", sizing)
    assert ".subckt pload_array outp outn vcasp cmfb vdd" in text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert text.rstrip().endswith(".ends pload_array")
    assert_fingers(text, {
        "XM3A": ("m3", "outp vcasp yp vdd"), "XM3B": ("m3", "outn vcasp yn vdd"),
        "XM4A": ("m4", "yp cmfb vdd vdd"), "XM4B": ("m4", "yn cmfb vdd vdd"),
    }, sizing)


# refused sizes

@pytest.mark.parametrize("model, w, words", [
    ("pfet_01v8", 8.0, ["m3", "under the 1.83 um", "4 source and drain tracks"]),
    ("nfet_01v8", 24.0, ["m3", "is not a PMOS"]),
])
def test_refused_m3_stops_without_gds(model, w, words, tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text(REFUSED_SIZING.format(m3_model=model, m3_w=w))
    out = tmp_path / "gds"
    status = cli.main(["layout", "pload_array", "--sizing", str(path), "--out", str(out)])
    message = capsys.readouterr().err
    assert status == 1
    for word in words:
        assert word in message
    assert not (out / "pload_array.gds").exists()

import copy
import json
import re
from collections import Counter

import pytest

from arcgm import layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout import switches
from arcgm.layout.drawing import Drawing, LayoutError
from arcgm.layout.switches import SWITCH_LINES, _switch_row

from test_layout import assert_pins, boxes, overlap, read_top
from test_netlist import assert_fingers

DEVICES = ("switch_n", "switch_p", "clock_n", "clock_p")
PORTS = {
    **dict.fromkeys(["ph1", "ph2", "csp_top", "csp_bottom", "csn_top", "csn_bottom", "vdd", "vss"], 68),
    **dict.fromkeys(["vcm", "vbref", "outp", "outn", "cmfb"], 69),
}

# (w, l, fingers) of each device, in um
SIZES = {
    "kit minimum": {"switch_n": (0.42, 0.15, 1), "switch_p": (0.42, 0.15, 1), "clock_n": (0.42, 0.15, 1), "clock_p": (0.42, 0.15, 1)},
    "two fingers": {"switch_n": (0.84, 0.15, 2), "switch_p": (1.68, 0.15, 2), "clock_n": (0.84, 0.2, 2), "clock_p": (1.68, 0.15, 2)},
    "three fingers": {"switch_n": (1.26, 0.155, 3), "switch_p": (2.52, 0.155, 3), "clock_n": (0.42, 0.2, 1), "clock_p": (2.52, 0.15, 3)},
    "wide": {"switch_n": (3.0, 0.15, 1), "switch_p": (6.0, 0.5, 2), "clock_n": (2.0, 0.33, 1), "clock_p": (0.42, 0.15, 1)},
}


def resized(sizing, sizes):
    trial = copy.deepcopy(sizing)
    for name, (w, l, fingers) in sizes.items():
        trial["device"][name].update(w=w, l=l, fingers=fingers)
    return trial


@pytest.fixture(params=[None, *SIZES])
def any_sizing(request, sizing):
    return sizing if request.param is None else resized(sizing, SIZES[request.param])


# drawn as sized

def test_footprint_equals_gds_bounding_box(any_sizing, tmp_path):
    area = layout.footprint("cmfb_switches", any_sizing)
    (x0, y0), (x1, y1) = read_top(layout.write("cmfb_switches", any_sizing, tmp_path)).bounding_box()
    assert area == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def gates(top, inside_nwell):
    """(L, W) in nm of every gate in or out of the n-well."""
    wells = boxes(top, 64, 20)
    found = []
    for poly in boxes(top, 66, 20):
        for diff in boxes(top, 65, 20):
            width, height = overlap(poly, diff)
            if width > 0 and height > 0:
                in_well = any(overlap(diff, well) == (diff[1][0] - diff[0][0], diff[1][1] - diff[0][1]) for well in wells)
                if in_well == inside_nwell:
                    found.append((round(width * 1000), round(height * 1000)))
    return Counter(found)


def test_gates_match_the_sizing(any_sizing, tmp_path):
    top = read_top(layout.write("cmfb_switches", any_sizing, tmp_path))
    parts = {name: sizing_file.device(any_sizing, name) for name in DEVICES}
    for kind, switch, clock in ((False, "switch_n", "clock_n"), (True, "switch_p", "clock_p")):
        expected = Counter()
        for name, count in ((switch, 8), (clock, 2)):
            part = parts[name]
            expected[(part.l, part.finger_width)] += count * part.fingers
        assert gates(top, kind) == expected, switch


def test_ports_are_pins_on_metal_and_nothing_else_is_labelled(any_sizing, tmp_path):
    assert_pins(read_top(layout.write("cmfb_switches", any_sizing, tmp_path)), PORTS)


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("line", sorted(SWITCH_LINES))
def test_switch_rows_mirror_the_p_side_onto_the_n_side(line, fingers, sizing):
    part = sizing_file.device(resized(sizing, {"switch_n": (0.42 * fingers, 0.15, fingers)}), "switch_n")
    _, _, p_side, n_side = SWITCH_LINES[line]
    plan = _switch_row(part, "n", "ph1", p_side, n_side, line)
    swap = {p_side[0]: n_side[0], n_side[0]: p_side[0], p_side[1]: n_side[1], n_side[1]: p_side[1]}
    nets = [net for _, net, _ in plan.columns]
    xs = [x for x, _, _ in plan.columns]
    assert [swap[net] for net in reversed(nets)] == nets
    assert len({left + right for left, right in zip(xs, reversed(xs))}) == 1


# guard rings

def test_rings_pass_the_check(any_sizing, tmp_path, ring_check):
    gds = layout.write("cmfb_switches", any_sizing, tmp_path)
    data = json.loads((tmp_path / "cmfb_switches.rings.json").read_text())
    assert [(g["kind"], g["net"]) for g in data["groups"]] == [("nmos", "vss"), ("pmos", "vdd")]
    result = ring_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "switch_n_clock_n nmos vss: inside P+ ring on vss" in result.stdout
    assert "switch_p_clock_p pmos vdd: inside N+ ring on vdd" in result.stdout


# netlist

def test_subcircuit_ports_devices_and_no_multiplier(any_sizing):
    text = netlist.render("cmfb_switches", any_sizing)
    assert ".subckt cmfb_switches ph1 ph2 vcm vbref outp outn cmfb csp_top csp_bottom csn_top csn_bottom vdd vss" in text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert text.rstrip().endswith(".ends cmfb_switches")
    sides = {
        "XINV1N": ("clock_n", "ph1b ph1 vss vss"), "XINV1P": ("clock_p", "ph1b ph1 vdd vdd"),
        "XINV2N": ("clock_n", "ph2b ph2 vss vss"), "XINV2P": ("clock_p", "ph2b ph2 vdd vdd"),
    }
    for name, cap, node, phase in [
        ("S1PT", "csp_top", "vcm", 1), ("S1PB", "csp_bottom", "vbref", 1), ("S1NT", "csn_top", "vcm", 1),
        ("S1NB", "csn_bottom", "vbref", 1), ("S2PT", "csp_top", "outp", 2), ("S2PB", "csp_bottom", "cmfb", 2),
        ("S2NT", "csn_top", "outn", 2), ("S2NB", "csn_bottom", "cmfb", 2),
    ]:
        sides[f"X{name}N"] = ("switch_n", f"{cap} ph{phase} {node} vss")
        sides[f"X{name}P"] = ("switch_p", f"{cap} ph{phase}b {node} vdd")
    assert_fingers(text, sides, any_sizing)


# sizes: the reader and the generator take and refuse the same ones

def outcome(step, sizing):
    try:
        step("cmfb_switches", sizing)
    except (sizing_file.SizingError, LayoutError) as error:
        return f"{type(error).__name__}: {error}"
    return "drawn"


@pytest.mark.parametrize("name", DEVICES)
@pytest.mark.parametrize("finger_um, l_um, refused", [
    (0.42, 0.15, None),
    (0.415, 0.15, "finger width 0.415 um is under the 0.42 um minimum"),
    (0.42, 0.145, "l = 0.145 um is under the 0.15 um minimum"),
    (3.0, 0.33, None),
])
def test_limits_are_the_same_for_reader_and_generator(name, finger_um, l_um, refused, sizing):
    fingers = 2
    trial = resized(sizing, {name: (round(finger_um * fingers, 3), l_um, fingers)})
    drawn, rendered = outcome(layout.build, trial), outcome(netlist.render, trial)
    assert drawn == rendered
    if refused is None:
        assert drawn == "drawn"
    else:
        assert drawn.startswith("SizingError: ") and f"device {name}: {refused}" in drawn


@pytest.mark.parametrize("change, words", [
    (lambda devices: devices.pop("clock_p"), "device clock_p is not in the sizing file"),
    (lambda devices: devices["switch_p"].update(model="nfet_01v8"), "device switch_p: model nfet_01v8 is not a PMOS"),
    (lambda devices: devices["switch_n"].update(model="nokit_nfet"), "device switch_n: model = 'nokit_nfet' is not one"),
    (lambda devices: devices["clock_n"].update(w="wide"), "device clock_n: w = 'wide' is not a number"),
    (lambda devices: devices["clock_n"].pop("l"), "device clock_n: l is missing"),
])
def test_bad_device_is_refused_alike(change, words, sizing):
    trial = copy.deepcopy(sizing)
    change(trial["device"])
    drawn, rendered = outcome(layout.build, trial), outcome(netlist.render, trial)
    assert drawn == rendered
    assert drawn.startswith("SizingError: ") and words in drawn


# placement

@pytest.mark.parametrize("sizes", [
    {"switch_n": (0.84, 0.15, 1), "switch_p": (0.42, 0.15, 1), "clock_n": (2.0, 0.15, 1), "clock_p": (0.42, 0.15, 1)},
    {"switch_n": (0.42, 0.15, 1), "switch_p": (0.84, 0.15, 1), "clock_n": (0.42, 0.15, 1), "clock_p": (2.0, 0.15, 1)},
])
def test_lines_stand_one_gap_apart_whichever_row_is_taller(sizes, sizing):
    parts = [sizing_file.device(resized(sizing, sizes), name) for name in DEVICES]
    lines = switches._lines(*parts)
    spans = []
    for (nmos, pmos), (n_dy, p_dy) in zip(lines, switches._stack(lines)):
        n_box, p_box = nmos.drawing.bbox(), pmos.drawing.bbox()
        spans.append((min(n_box[1] + n_dy, p_box[1] + p_dy), max(n_box[3] + n_dy, p_box[3] + p_dy)))
    assert spans[0][0] == 0
    assert [upper[0] - lower[1] for lower, upper in zip(spans, spans[1:])] == [switches.LINE_GAP] * (len(spans) - 1)


@pytest.mark.parametrize("order", [1, -1])
def test_close_spans_of_a_net_share_one_via(order):
    drawing = Drawing("spans")
    near = [(0, 260, -1000, 0), (300, 560, 2000, 3000)]
    far = (2000, 2260, -1000, 0)
    kept = switches._one_via_each(drawing, "ph1", (near + [far])[::order], 1000)
    assert kept == [near[0], far]
    # both close spans reach the joiner, with a filler between them
    assert (1000 - switches.VIA_REACH, 0, 1000 + switches.VIA_REACH, 560) in drawing.shapes["met2"]

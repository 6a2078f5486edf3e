import copy
from collections import Counter

import pytest

from arcgm import cli, layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout import bias
from arcgm.layout.drawing import LayoutError
from arcgm.layout.estimate import drawn_conductors, shared_edge
from arcgm.layout.mos import Gate, draw_row
from conftest import CASES, ROOT
from test_layout import assert_pins, boxes, overlap, read_top

DEVICES = layout.CELLS["tail_bias"][1]
ROWS = {
    "mirror": ("m5", "reference", "casp_sink", "bref_sink"),
    "casn": ("casn_diode",),
    "load": ("bref_load", "casn_source"),
    "bref_cascode": ("bref_cascode",),
    "casp": ("casp_diode",),
}
PORTS = ["ibias", "tail", "vcasn", "vcasp", "vbref", "vdd", "vss"]
MOVED = CASES / "sizing" / "tail_bias_vbref_source.toml"


def resized(sizing, **devices):
    """A copy of the sizing with devices given as (fingers, finger width um, length um, series)."""
    trial = copy.deepcopy(sizing)
    for name, (fingers, finger_width, length, *series) in devices.items():
        table = trial["device"][name]
        table.update(fingers=fingers, w=round(fingers * finger_width, 3), l=length)
        if series:
            table["series"] = series[0]
    return trial


@pytest.fixture
def moved():
    return sizing_file.load(MOVED)


@pytest.fixture(params=["committed", "vbref source", "two load fingers", "two source fingers", "parallel replica",
                        "even mirror", "lone fingers"])
def any_sizing(request, sizing, moved):
    if request.param == "committed":
        return sizing
    if request.param == "vbref source":
        return moved
    if request.param == "two load fingers":
        return resized(moved, bref_load=(2, 3.0, 0.5), casn_source=(1, 3.0, 0.5))
    if request.param == "two source fingers":
        return resized(moved, bref_load=(1, 3.0, 0.5), casn_source=(2, 3.0, 0.5))
    if request.param == "lone fingers":
        lone = dict.fromkeys(["casn_diode", "bref_load", "bref_cascode", "casn_source"], (1, 3.0, 1.0, False))
        return resized(moved, **lone, m5=(1, 3.0, 2.0), casp_diode=(1, 3.0, 0.33))
    if request.param == "parallel replica":
        return resized(moved, casn_diode=(3, 1.11, 0.33, False), bref_load=(1, 3.0, 2.0), casn_source=(2, 3.0, 2.0),
                       bref_cascode=(5, 1.11, 0.33))
    mirror = dict.fromkeys(["reference", "casp_sink"], (2, 2.19, 0.5))
    return resized(moved, m5=(12, 2.19, 0.5), bref_sink=(3, 2.19, 0.5), **mirror, casp_diode=(2, 1.11, 1.5),
                   bref_load=(2, 1.47, 1.5), casn_source=(3, 1.47, 1.5), casn_diode=(2, 3.0, 4.0, True))


def row_devices(sizing):
    parts = sizing_file.parts(sizing, DEVICES)
    rows = [bias.mirror_row(*(parts[name] for name in ("reference", "m5", "casp_sink", "bref_sink"))),
            bias.casn_row(parts["casn_diode"])]
    rows += [row for row, _ in bias.pmos_rows(*(parts[name] for name in ("casp_diode", "casn_source",
                                                                         "bref_cascode", "bref_load")))]
    return parts, rows


# footprint and gates

def test_footprint_equals_gds_bounding_box(any_sizing, tmp_path):
    area = layout.footprint("tail_bias", any_sizing)
    (x0, y0), (x1, y1) = read_top(layout.write("tail_bias", any_sizing, tmp_path)).bounding_box()
    assert area == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def test_every_device_has_its_fingers_and_each_row_two_dummies(any_sizing):
    parts, rows = row_devices(any_sizing)
    gates = Counter(item.device for row in rows for island in row.islands for item in island
                    if isinstance(item, Gate))
    assert gates.pop("dummy") == 2 * len(rows)
    assert gates == {name: part.fingers for name, part in parts.items()}


def test_gates_in_the_gds_match_the_sizing(any_sizing, tmp_path):
    top = read_top(layout.write("tail_bias", any_sizing, tmp_path))
    parts = sizing_file.parts(any_sizing, DEVICES)
    expected = Counter()
    for names in ROWS.values():
        key = (parts[names[0]].l_um, parts[names[0]].finger_w_um)
        expected[key] += 2 + sum(parts[name].fingers for name in names)
    found = Counter()
    for poly in boxes(top, 66, 20):
        for diff in boxes(top, 65, 20):
            width, height = overlap(poly, diff)
            if width > 0 and height > 0:
                found[(round(width, 3), round(height, 3))] += 1
    assert found == expected


def test_the_reference_sits_between_the_halves_of_m5(moved):
    parts, rows = row_devices(moved)
    names = [item.device for island in rows[0].islands for item in island if isinstance(item, Gate)]
    reference = names.index("reference")
    assert abs(names[:reference].count("m5") - names[reference:].count("m5")) <= 1


# the vcasn branch's source, a copy of the load replica

def devices_of(row):
    return {item.device for island in row.islands for item in island if isinstance(item, Gate)}


def test_casn_source_shares_the_load_replica_row_on_the_vbref_strap(any_sizing):
    _, rows = row_devices(any_sizing)
    load = [row for row in rows if "casn_source" in devices_of(row)]
    assert len(load) == 1
    assert devices_of(load[0]) == {"bref_load", "casn_source", "dummy"}
    assert load[0].gate_sides == {"vbref": "top"}
    assert len(load[0].islands) == 1
    plan = draw_row(load[0])
    assert {side: track[0] for side, track in plan.gate_tracks.items()} == {"top": "vbref"}
    assert {gate.net for _, _, gate in plan.gates if gate.device == "casn_source"} == {"vbref"}

    casp = [row for row in rows if "casp_diode" in devices_of(row)]
    assert len(casp) == 1 and devices_of(casp[0]) == {"casp_diode", "dummy"}
    assert casp[0].gate_sides == {"vcasp": "top"}


def drawn_gates(sizing):
    """Each real gate of the drawn cell as (gate net, the nets beside it), with its box."""
    conductors = drawn_conductors("tail_bias", layout.build("tail_bias", sizing))
    pieces = [(box, net) for box, net, kind in conductors if kind == "diff"]
    found = []
    for box, net, kind in conductors:
        if kind == "fet":
            beside = tuple(sorted(other for piece, other in pieces if shared_edge(piece, box)))
            found.append(((net, beside), box))
    return found


def test_casn_source_is_drawn_on_vbref_in_one_island_with_bref_load(any_sizing):
    parts = sizing_file.parts(any_sizing, DEVICES)
    gates = drawn_gates(any_sizing)
    kinds = Counter(kind for kind, _ in gates)
    assert kinds[("vbref", ("vcasn", "vdd"))] == parts["casn_source"].fingers
    assert kinds[("vbref", ("vdd", "yref"))] == parts["bref_load"].fingers
    assert kinds[("vcasp", ("vcasn", "vdd"))] == 0
    assert kinds[("vcasp", ("vcasp", "vdd"))] == parts["casp_diode"].fingers

    row = [box for kind, box in gates if kind in {("vbref", ("vcasn", "vdd")), ("vbref", ("vdd", "yref"))}]
    x0, y0 = min(box[0] for box in row), min(box[1] for box in row)
    x1, y1 = max(box[2] for box in row), max(box[3] for box in row)
    islands = layout.build("tail_bias", any_sizing).shapes["diff"]
    assert any(a <= x0 and b <= y0 and x1 <= c and y1 <= d for a, b, c, d in islands)


def test_casn_source_takes_its_gate_from_vbref_in_the_netlist(any_sizing):
    part = sizing_file.device(any_sizing, "casn_source")
    load = sizing_file.device(any_sizing, "bref_load")
    lines = [line.split() for line in netlist.render("tail_bias", any_sizing).splitlines()
             if line.startswith("XCASNSOURCE_")]
    assert [fields[0] for fields in lines] == [f"XCASNSOURCE_{finger}" for finger in range(part.fingers)]
    for fields in lines:
        assert fields[1:6] == ["vcasn", "vbref", "vdd", "vdd", load.kit_model]
        assert fields[6:9] == [f"W={load.finger_w_um}", f"L={load.l_um}", "nf=1"]
        assert [field.split("=")[0] for field in fields[9:]] == ["AD", "AS", "PD", "PS"]


def test_casp_diode_keeps_its_own_length(moved):
    trial = resized(moved, casp_diode=(1, 3.0, 4.0), bref_load=(1, 3.0, 0.5), casn_source=(2, 3.0, 0.5))
    assert accepts(layout.build, trial) and accepts(netlist.render, trial)
    text = netlist.render("tail_bias", trial)
    assert "XCASPDIODE_0 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=4.0 nf=1" in text


# pins, rings and the series stack

def test_every_port_is_a_pin_on_met1(any_sizing, tmp_path):
    assert_pins(read_top(layout.write("tail_bias", any_sizing, tmp_path)), dict.fromkeys(PORTS, 68))


def test_rings_pass_the_check(any_sizing, tmp_path, ring_check):
    gds = layout.write("tail_bias", any_sizing, tmp_path)
    result = ring_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    for group in ("bias_mirror nmos vss: inside P+ ring on vss", "bias_casn nmos vss: inside P+ ring on vss",
                  "bias_pmos pmos vdd: inside N+ ring on vdd"):
        assert group in result.stdout


def test_series_stack_nodes_stay_inside(moved, tmp_path):
    sizing = resized(moved, casn_diode=(4, 3.0, 4.0, True))
    part = sizing_file.device(sizing, "casn_diode")
    assert part.series and part.fingers == 4
    plan = draw_row(bias.casn_row(part))
    stack = {f"stack{index}" for index in range(1, 4)}
    assert stack <= {net for _, net, _ in plan.columns}
    assert set(plan.tracks) == {"tail", "vcasn"}

    labels = {label.text for label in read_top(layout.write("tail_bias", sizing, tmp_path)).labels}
    assert labels == set(PORTS)
    text = netlist.render("tail_bias", sizing)
    assert text.splitlines()[3] == ".subckt tail_bias " + " ".join(PORTS)
    assert "XCASNDIODE_0 vcasn vcasn stack1 vss" in text
    assert "XCASNDIODE_3 stack3 vcasn tail vss" in text


def test_one_series_finger_is_a_plain_diode(moved):
    one = resized(moved, casn_diode=(1, 3.0, 4.0, True))
    assert "XCASNDIODE_0 vcasn vcasn tail vss" in netlist.render("tail_bias", one)
    plan = draw_row(bias.casn_row(sizing_file.device(one, "casn_diode")))
    assert [gate.net for _, _, gate in plan.gates] == [None, "vcasn", None]
    assert layout.footprint("tail_bias", one) > 0


# limits, the same for the reader and the generator

def accepts(step, sizing):
    try:
        step("tail_bias", sizing)
    except (sizing_file.SizingError, LayoutError):
        return False
    return True


# least finger width of each row: 5 tracks over the mirror, 3 over the load row, 2 elsewhere
@pytest.mark.parametrize("row, least_width", [
    ("mirror", 2.19), ("casn", 1.11), ("load", 1.47), ("bref_cascode", 1.11), ("casp", 1.11),
])
def test_rows_take_exactly_their_least_finger_width_and_length(row, least_width, moved):
    for finger_width, length, drawn in [(least_width, 0.33, True), (least_width - 0.005, 0.33, False),
                                        (least_width, 0.325, False)]:
        trial = copy.deepcopy(moved)
        for name in ROWS[row]:
            fingers = trial["device"][name]["fingers"]
            trial["device"][name].update(w=round(fingers * finger_width, 3), l=length)
        assert accepts(layout.build, trial) is drawn, (finger_width, length)
        assert accepts(netlist.render, trial) is drawn, (finger_width, length)


@pytest.mark.parametrize("name, values, message", [
    ("reference", {"l": 2.5}, "reference: l = 2.5 um differs from the 2 um of m5, and one row draws both"),
    ("reference", {"l": 1.5}, "reference: l = 1.5 um differs from the 2 um of m5"),
    ("bref_sink", {"w": 3.5}, "bref_sink: finger width 3.5 um differs from the 3 um of m5"),
    ("bref_sink", {"w": 2.5}, "bref_sink: finger width 2.5 um differs from the 3 um of m5"),
    ("reference", {"model": "nfet_01v8_lvt"}, "reference: model nfet_01v8_lvt differs from the nfet_01v8 of m5"),
    ("m5", {"model": "nfet_01v8_lvt"}, "reference: model nfet_01v8 differs from the nfet_01v8_lvt of m5"),
    ("casn_source", {"l": 0.505}, "casn_source: l = 0.505 um differs from the 0.5 um of bref_load, and one row"),
    ("casn_source", {"l": 0.495}, "casn_source: l = 0.495 um differs from the 0.5 um of bref_load"),
    ("casn_source", {"w": 3.005}, "casn_source: finger width 3.005 um differs from the 3 um of bref_load"),
    ("casn_source", {"w": 2.995}, "casn_source: finger width 2.995 um differs from the 3 um of bref_load"),
    ("bref_load", {"l": 0.505}, "casn_source: l = 0.5 um differs from the 0.505 um of bref_load"),
    ("casp_sink", {"model": "pfet_01v8"}, "casp_sink: model pfet_01v8 is not an NMOS"),
    ("casp_diode", {"model": "nfet_01v8"}, "casp_diode: model nfet_01v8 is not a PMOS"),
    ("bref_load", {"series": True}, "bref_load: the bref_load row draws its fingers side by side"),
])
def test_a_row_that_cannot_be_drawn_is_refused_by_both(name, values, message, moved):
    # the messages name the sizes set here, whatever the optimiser chose
    trial = copy.deepcopy(moved)
    for device in ("m5", "reference", "casp_sink", "bref_sink"):
        trial["device"][device]["l"] = 2.0
    for device in ("bref_load", "casn_source"):
        trial["device"][device].update(w=3.0, l=0.5, fingers=1)
    trial["device"][name].update(values)
    for step in (layout.build, netlist.render):
        with pytest.raises(sizing_file.SizingError, match=message):
            step("tail_bias", trial)


@pytest.mark.parametrize("case, words", [
    ("tail_bias_missing_reference.toml", ["device reference is not in the sizing file"]),
    ("tail_bias_narrow_mirror.toml", ["device m5: finger width 2 um is under the 2.19 um", "5 source and drain tracks"]),
])
def test_bad_sizing_stops_the_commands_without_files(case, words, tmp_path, capsys):
    for command in ("layout", "netlist"):
        out = tmp_path / command
        status = cli.main([command, "tail_bias", "--sizing", str(CASES / "sizing" / case), "--out", str(out)])
        message = capsys.readouterr().err
        assert status == 1
        for word in words:
            assert word in message
        assert "Traceback" not in message
        assert not out.exists() or not list(out.iterdir())

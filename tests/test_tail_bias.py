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
    "mirror": ("m5", "reference", "casp_sink", "bref_sink", "casn_sink"),
    "casn": ("casn_diode",),
    "casn_source": ("casn_mirror", "casn_source"),
    "load": ("bref_load",),
    "bref_cascode": ("bref_cascode",),
    "casp": ("casp_diode",),
}
PORTS = ["ibias", "tail", "vcasn", "vcasp", "vbref", "vdd", "vss"]
BRANCH = CASES / "sizing" / "tail_bias_vcasn_mirror.toml"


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
def branch():
    return sizing_file.load(BRANCH)


@pytest.fixture(params=["committed", "vcasn mirror", "two mirror fingers", "two source fingers", "long branch",
                        "parallel replica", "even mirror", "lone fingers"])
def any_sizing(request, sizing, branch):
    if request.param == "committed":
        return sizing
    if request.param == "vcasn mirror":
        return branch
    if request.param == "two mirror fingers":
        return resized(branch, casn_mirror=(2, 3.0, 0.5), casn_source=(1, 3.0, 0.5))
    if request.param == "two source fingers":
        return resized(branch, casn_mirror=(1, 3.0, 0.5), casn_source=(2, 3.0, 0.5), bref_load=(2, 3.0, 0.5))
    if request.param == "long branch":
        return resized(branch, casn_mirror=(2, 3.0, 1.0), casn_source=(2, 3.0, 1.0))
    if request.param == "lone fingers":
        lone = dict.fromkeys(["casn_diode", "bref_load", "bref_cascode", "casn_source", "casn_mirror"],
                             (1, 3.0, 1.0, False))
        return resized(branch, **lone, m5=(1, 3.0, 2.0), casp_diode=(1, 3.0, 0.33))
    if request.param == "parallel replica":
        return resized(branch, casn_diode=(3, 1.11, 0.33, False), casn_mirror=(1, 3.0, 2.0),
                       casn_source=(2, 3.0, 2.0), bref_cascode=(5, 1.11, 0.33))
    mirror = dict.fromkeys(["reference", "casp_sink", "casn_sink"], (2, 2.55, 0.5))
    return resized(branch, m5=(12, 2.55, 0.5), bref_sink=(3, 2.55, 0.5), **mirror, casp_diode=(2, 1.11, 1.5),
                   bref_load=(2, 1.11, 1.5), casn_mirror=(2, 1.47, 1.5), casn_source=(3, 1.47, 1.5),
                   casn_diode=(2, 3.0, 4.0, True))


def row_devices(sizing):
    parts = sizing_file.parts(sizing, DEVICES)
    mirror = ("reference", "m5", "casp_sink", "bref_sink", "casn_sink")
    rows = [bias.mirror_row(*(parts[name] for name in mirror)), bias.casn_row(parts["casn_diode"])]
    pmos = ("casp_diode", "casn_source", "casn_mirror", "bref_cascode", "bref_load")
    rows += [row for row, _ in bias.pmos_rows(*(parts[name] for name in pmos))]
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


def test_the_reference_sits_between_the_halves_of_m5(branch):
    parts, rows = row_devices(branch)
    names = [item.device for island in rows[0].islands for item in island if isinstance(item, Gate)]
    reference = names.index("reference")
    assert abs(names[:reference].count("m5") - names[reference:].count("m5")) <= 1


# the vcasn branch: casn_sink in the ibias mirror, casn_mirror's diode and its copy casn_source

def devices_of(row):
    return {item.device for island in row.islands for item in island if isinstance(item, Gate)}


def test_casn_mirror_and_casn_source_share_one_row_on_the_vcasnref_strap(any_sizing):
    _, rows = row_devices(any_sizing)
    branch = [row for row in rows if "casn_source" in devices_of(row)]
    assert len(branch) == 1
    assert devices_of(branch[0]) == {"casn_mirror", "casn_source", "dummy"}
    assert branch[0].gate_sides == {"vcasnref": "top"}
    assert len(branch[0].islands) == 1
    plan = draw_row(branch[0])
    assert {side: track[0] for side, track in plan.gate_tracks.items()} == {"top": "vcasnref"}
    for device in ("casn_mirror", "casn_source"):
        assert {gate.net for _, _, gate in plan.gates if gate.device == device} == {"vcasnref"}

    for device, gate in (("bref_load", "vbref"), ("casp_diode", "vcasp")):
        own = [row for row in rows if device in devices_of(row)]
        assert len(own) == 1 and devices_of(own[0]) == {device, "dummy"}
        assert own[0].gate_sides == {gate: "top"}


def test_casn_sink_sits_in_the_ibias_mirror_row(any_sizing):
    _, rows = row_devices(any_sizing)
    holding = [row for row in rows if "casn_sink" in devices_of(row)]
    assert holding == [rows[0]]
    assert devices_of(rows[0]) == {"m5", "reference", "casp_sink", "bref_sink", "casn_sink", "dummy"}
    assert rows[0].gate_sides == {"ibias": "bottom"}
    plan = draw_row(rows[0])
    assert {gate.net for _, _, gate in plan.gates if gate.device == "casn_sink"} == {"ibias"}
    assert "vcasnref" in plan.tracks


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


def enclosing_islands(sizing, gates):
    """The diffusion islands of the drawn cell that hold any of the gate boxes."""
    islands = layout.build("tail_bias", sizing).shapes["diff"]
    return {island for island in islands for box in gates
            if island[0] <= box[0] and island[1] <= box[1] and box[2] <= island[2] and box[3] <= island[3]}


def test_the_vcasn_branch_is_drawn_on_vcasnref_and_apart_from_vbref(any_sizing):
    parts = sizing_file.parts(any_sizing, DEVICES)
    gates = drawn_gates(any_sizing)
    kinds = Counter(kind for kind, _ in gates)
    source, mirror = ("vcasnref", ("vcasn", "vdd")), ("vcasnref", ("vcasnref", "vdd"))
    assert kinds[source] == parts["casn_source"].fingers
    assert kinds[mirror] == parts["casn_mirror"].fingers
    assert kinds[("ibias", ("vcasnref", "vss"))] == parts["casn_sink"].fingers
    assert kinds[("vbref", ("vdd", "yref"))] == parts["bref_load"].fingers
    for other in ("vbref", "vcasp"):
        assert kinds[(other, ("vcasn", "vdd"))] == 0

    branch = enclosing_islands(any_sizing, [box for kind, box in gates if kind in {source, mirror}])
    load = enclosing_islands(any_sizing, [box for kind, box in gates if kind == ("vbref", ("vdd", "yref"))])
    assert len(branch) == 1 and len(load) == 1 and branch != load


def instance_lines(text, name):
    return [line.split() for line in text.splitlines() if line.startswith(f"X{name}_")]


@pytest.mark.parametrize("device, name, nets", [
    ("casn_source", "CASNSOURCE", ["vcasn", "vcasnref", "vdd", "vdd"]),
    ("casn_mirror", "CASNMIRROR", ["vcasnref", "vcasnref", "vdd", "vdd"]),
    ("casn_sink", "CASNSINK", ["vcasnref", "ibias", "vss", "vss"]),
])
def test_the_vcasn_branch_in_the_netlist(device, name, nets, any_sizing):
    part = sizing_file.device(any_sizing, device)
    lines = instance_lines(netlist.render("tail_bias", any_sizing), name)
    assert [fields[0] for fields in lines] == [f"X{name}_{finger}" for finger in range(part.fingers)]
    for fields in lines:
        assert fields[1:6] == nets + [part.kit_model]
        assert fields[6:9] == [f"W={part.finger_w_um}", f"L={part.l_um}", "nf=1"]
        assert [field.split("=")[0] for field in fields[9:]] == ["AD", "AS", "PD", "PS"]


def test_vcasnref_stays_inside_and_only_the_load_replica_takes_vbref(any_sizing):
    text = netlist.render("tail_bias", any_sizing)
    assert text.splitlines()[3] == ".subckt tail_bias " + " ".join(PORTS)
    gates = {fields[0].split("_")[0] for fields in (line.split() for line in text.splitlines())
             if fields and fields[0].startswith("X") and fields[2] == "vbref"}
    assert gates == {"XBREFLOAD"}


def test_casp_diode_keeps_its_own_length(branch):
    trial = resized(branch, casp_diode=(1, 3.0, 4.0), casn_mirror=(1, 3.0, 0.5), casn_source=(2, 3.0, 0.5))
    assert accepts(layout.build, trial) and accepts(netlist.render, trial)
    text = netlist.render("tail_bias", trial)
    assert "XCASPDIODE_0 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=4.0 nf=1" in text


@pytest.mark.parametrize("device", ["casn_mirror", "casn_sink"])
def test_a_sizing_without_a_device_of_the_vcasn_branch_is_refused_by_name(device, branch):
    trial = copy.deepcopy(branch)
    del trial["device"][device]
    for step in (layout.build, netlist.render):
        with pytest.raises(sizing_file.SizingError, match=f"device {device} is not in the sizing file"):
            step("tail_bias", trial)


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


def test_series_stack_nodes_stay_inside(branch, tmp_path):
    sizing = resized(branch, casn_diode=(4, 3.0, 4.0, True))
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


def test_one_series_finger_is_a_plain_diode(branch):
    one = resized(branch, casn_diode=(1, 3.0, 4.0, True))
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


# least finger width of each row: 6 tracks over the mirror, 3 over the PMOS row of the vcasn branch, 2 elsewhere
@pytest.mark.parametrize("row, least_width", [
    ("mirror", 2.55), ("casn", 1.11), ("casn_source", 1.47), ("load", 1.11), ("bref_cascode", 1.11), ("casp", 1.11),
])
def test_rows_take_exactly_their_least_finger_width_and_length(row, least_width, branch):
    for finger_width, length, drawn in [(least_width, 0.33, True), (least_width - 0.005, 0.33, False),
                                        (least_width, 0.325, False)]:
        trial = copy.deepcopy(branch)
        for name in ROWS[row]:
            fingers = trial["device"][name]["fingers"]
            trial["device"][name].update(w=round(fingers * finger_width, 3), l=length)
        assert accepts(layout.build, trial) is drawn, (finger_width, length)
        assert accepts(netlist.render, trial) is drawn, (finger_width, length)


@pytest.mark.parametrize("name, values, message", [
    ("reference", {"l": 2.5}, "reference: l = 2.5 um differs from the 2 um of m5, and one row draws both"),
    ("reference", {"l": 1.5}, "reference: l = 1.5 um differs from the 2 um of m5"),
    ("bref_sink", {"w": 3.5}, "bref_sink: finger width 3.5 um differs from the 3 um of m5"),
    ("bref_sink", {"w": 2.7}, "bref_sink: finger width 2.7 um differs from the 3 um of m5"),
    ("reference", {"model": "nfet_01v8_lvt"}, "reference: model nfet_01v8_lvt differs from the nfet_01v8 of m5"),
    ("m5", {"model": "nfet_01v8_lvt"}, "reference: model nfet_01v8 differs from the nfet_01v8_lvt of m5"),
    ("casn_sink", {"l": 2.5}, "casn_sink: l = 2.5 um differs from the 2 um of m5, and one row draws both"),
    ("casn_sink", {"w": 2.995}, "casn_sink: finger width 2.995 um differs from the 3 um of m5"),
    ("casn_sink", {"model": "nfet_01v8_lvt"}, "casn_sink: model nfet_01v8_lvt differs from the nfet_01v8 of m5"),
    ("casn_source", {"l": 0.505}, "casn_source: l = 0.505 um differs from the 0.5 um of casn_mirror, and one row"),
    ("casn_source", {"l": 0.495}, "casn_source: l = 0.495 um differs from the 0.5 um of casn_mirror"),
    ("casn_mirror", {"l": 0.505}, "casn_source: l = 0.5 um differs from the 0.505 um of casn_mirror"),
    ("casn_mirror", {"l": 0.495}, "casn_source: l = 0.5 um differs from the 0.495 um of casn_mirror"),
    ("casn_source", {"w": 3.005}, "casn_source: finger width 3.005 um differs from the 3 um of casn_mirror"),
    ("casn_mirror", {"w": 2.995}, "casn_source: finger width 3 um differs from the 2.995 um of casn_mirror"),
    ("casp_sink", {"model": "pfet_01v8"}, "casp_sink: model pfet_01v8 is not an NMOS"),
    ("casn_sink", {"model": "pfet_01v8"}, "casn_sink: model pfet_01v8 is not an NMOS"),
    ("casp_diode", {"model": "nfet_01v8"}, "casp_diode: model nfet_01v8 is not a PMOS"),
    ("casn_mirror", {"model": "nfet_01v8"}, "casn_mirror: model nfet_01v8 is not a PMOS"),
    ("bref_load", {"series": True}, "bref_load: the bref_load row draws its fingers side by side"),
    ("casn_mirror", {"series": True}, "casn_mirror: the casn_mirror row draws its fingers side by side"),
])
def test_a_row_that_cannot_be_drawn_is_refused_by_both(name, values, message, branch):
    # the messages name the sizes set here, whatever the optimiser chose
    trial = copy.deepcopy(branch)
    for device in ("m5", "reference", "casp_sink", "bref_sink", "casn_sink"):
        trial["device"][device]["l"] = 2.0
    for device in ("casn_mirror", "casn_source"):
        trial["device"][device].update(w=3.0, l=0.5, fingers=1)
    trial["device"][name].update(values)
    for step in (layout.build, netlist.render):
        with pytest.raises(sizing_file.SizingError, match=message):
            step("tail_bias", trial)


@pytest.mark.parametrize("case, words", [
    ("tail_bias_missing_reference.toml", ["device reference is not in the sizing file"]),
    ("tail_bias_narrow_mirror.toml", ["device m5: finger width 2 um is under the 2.55 um", "6 source and drain tracks"]),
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

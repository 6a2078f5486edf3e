"""AD, AS, PD and PS of the cell netlists, against the generator's drawing and against Magic's extraction."""

import copy

import pytest

from arcgm import extracted, netlist
from arcgm import sizing as sizing_file
from arcgm.layout import junctions
from arcgm.layout.drawing import Drawing, LayoutError
from arcgm.layout.mos import INNER_COLUMN, OUTER_COLUMN, Gate, Row, draw_row
from arcgm.layout.roles import ROLES

from conftest import SIZING

# the netlist writes 9 significant digits, so a net's sum is exact well within this
EXACT = 1e-7
# Magic prints its values rounded (ps=137.82001), so its sums agree to a few digits
MAGIC = 1e-4
KEYS = {"W", "L", "nf", "AD", "AS", "PD", "PS"}


def devices(text):
    """(drain, gate, source, model, values) of every kit MOS instance in a netlist."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() != "X":
            continue
        name, drain, gate, source, _, model, *fields = line.split()
        values = dict(field.split("=") for field in fields)
        assert set(values) == KEYS, name
        found.append((drain, gate, source, model, {key: float(value) for key, value in values.items() if key != "nf"}))
    return found


def by_net(text, kind=None):
    """AD plus AS (um2) and PD plus PS (um) on every net, as a simulator adds them up; kind "n" or "p"
    keeps the devices of one type."""
    sums = {}
    for drain, _, source, model, values in devices(text):
        if kind is not None and _kind(model) != kind:
            continue
        for net, area, perimeter in ((drain, "AD", "PD"), (source, "AS", "PS")):
            found = sums.setdefault(net, [0.0, 0.0])
            found[0] += values[area]
            found[1] += values[perimeter]
    return {net: tuple(found) for net, found in sums.items()}


def _kind(model):
    return "p" if "pfet" in model else "n"


def resized(sizing, **devices):
    """A copy with devices given as (fingers, finger width um, length um), and series for the vcasn replica.
    A device that the sizing lacks is added, on nfet_01v8 or pfet_01v8 as its role is NMOS or PMOS."""
    trial = copy.deepcopy(sizing)
    for name, (fingers, finger_width, length, *series) in devices.items():
        table = trial["device"].setdefault(name, {"model": MODELS[ROLES[name].kind]})
        table.update(fingers=fingers, w=round(fingers * finger_width, 3), l=length)
        if series:
            trial["device"][name]["series"] = series[0]
    return trial


MODELS = {"n": "nfet_01v8", "p": "pfet_01v8"}
VARIANTS = {
    "committed": {},
    # the vcasn branch with a diode of its own, casn_mirror, fed by casn_sink from the ibias mirror
    "vcasn mirror": dict(casn_sink=(1, 3.0, 2.0), casn_mirror=(1, 3.0, 0.5), casn_source=(1, 3.0, 0.5)),
    # a parallel vcasn replica, an odd mirror, lone fingers beside dummies and two fingers of casn_source
    "parallel": dict(casn_diode=(3, 1.11, 0.33, False), casn_mirror=(1, 3.0, 2.0), casn_source=(2, 3.0, 2.0),
                     bref_cascode=(5, 1.11, 0.33), m5=(12, 2.55, 0.5), bref_sink=(3, 2.55, 0.5),
                     reference=(2, 2.55, 0.5), casp_sink=(2, 2.55, 0.5), casn_sink=(2, 2.55, 0.5)),
    # switches with padded heads and three fingers, other central devices, two fingers of the vcasn diode
    "odd": dict(switch_n=(3, 0.42, 0.155), switch_p=(3, 0.84, 0.155), clock_n=(1, 0.42, 0.2), clock_p=(3, 0.84, 0.15),
                m1=(8, 2.0, 0.5), m2=(6, 2.5, 0.4), m3=(4, 2.0, 0.6), m4=(6, 1.5, 1.0), casn_diode=(2, 3.0, 4.0, True),
                bref_load=(2, 1.11, 0.5), casn_mirror=(2, 1.47, 0.5), casn_source=(1, 1.47, 0.5),
                casn_sink=(1, 3.0, 2.0)),
}


@pytest.fixture(scope="module")
def committed():
    return sizing_file.load(SIZING)


# the rendered netlists against the drawing

@pytest.mark.parametrize("variant", sorted(VARIANTS))
@pytest.mark.parametrize("cell", junctions.CELLS)
def test_every_net_carries_its_whole_drawn_diffusion(cell, variant, committed):
    sizing = resized(committed, **VARIANTS[variant])
    sums = by_net(netlist.render(cell, sizing))
    drawn = junctions.diffusion(cell, sizing)
    assert set(sums) == set(drawn)
    for net, diffusion in drawn.items():
        assert sums[net][0] == pytest.approx(diffusion.area_um2, rel=EXACT), net
        assert sums[net][1] == pytest.approx(diffusion.perimeter_um, rel=EXACT), net


@pytest.mark.parametrize("cell", junctions.CELLS)
def test_every_terminal_holds_its_gate_edge(cell, committed):
    found = devices(netlist.render(cell, committed))
    assert found
    for _, _, _, _, values in found:
        assert values["AD"] > 0 and values["AS"] > 0
        # with permod = 1 the models take the gate edge out of PD and PS, so each holds at least W
        assert min(values["PD"], values["PS"]) >= values["W"]


def test_the_dummies_share_goes_to_the_finger_beside_it():
    """outer a | dummy | a | g | b | g | a | dummy | outer a, two real fingers, 2 um wide and 0.5 um long."""
    width, length = 2000, 500
    island = ["a", Gate(None), "a", Gate("g"), "b", Gate("g"), "a", Gate(None), "a"]
    plan = draw_row(Row(islands=[island], length=length, finger_width=width, gate_sides={"g": "top"},
                        dummy_side="bottom", tracks=["a", "b"]), "row")
    instances = [junctions.Instance("X0", "b", "g", "a", 2.0, 0.5), junctions.Instance("X1", "b", "g", "a", 2.0, 0.5)]
    found = junctions.drawing_junctions("row", plan.drawing, instances)

    outer, inner = OUTER_COLUMN / 1000, INNER_COLUMN / 1000
    w = width / 1000
    for name in ("X0", "X1"):
        # the outer column and the inner one beside the dummy, each whole, with the dummy's two edges and its own
        assert found[name].as_ == pytest.approx((outer + inner) * w)
        assert found[name].ps == pytest.approx(2 * (outer + w) + 2 * (inner + w))
        # half the shared drain column, with its own gate edge
        assert found[name].ad == pytest.approx(inner * w / 2)
        assert found[name].pd == pytest.approx(inner + w)
    diffusion = junctions.drawing_diffusion("row", plan.drawing)
    assert diffusion["a"].area_um2 == pytest.approx(2 * (outer + inner) * w)
    assert diffusion["a"].dummy_area_um2 == pytest.approx(2 * (outer + inner / 2) * w)
    assert diffusion["b"].dummy_area_um2 == 0


def test_diode_fingers_are_no_dummies(committed):
    """The reference has its gate on its drain, and keeps all its diffusion."""
    found = junctions.cell_junctions("tail_bias", committed)
    drawn = junctions.diffusion("tail_bias", committed)
    assert drawn["ibias"].dummy_area_um2 == 0
    reference = [name for name in found if name.startswith("XREF_")]
    assert sum(found[name].ad for name in reference) == pytest.approx(drawn["ibias"].area_um2)


# garbled or missing input

def instances(committed, cell="input_pair"):
    return netlist.instances(cell, committed)


def test_a_missing_instance_fails(committed):
    written = instances(committed)
    count = sum(1 for item in written if item.gate == "inp")
    with pytest.raises(junctions.JunctionError,
                       match=f"{count} gates on inp between tail and xp are drawn, and the netlist writes {count - 1}"):
        junctions.junctions("input_pair", committed, [item for item in written if item.name != "XM1A_0"])


def test_an_instance_on_other_nets_fails(committed):
    written = instances(committed) + [junctions.Instance("XM9_0", "xp", "inp", "vss", 3.0, 1.0)]
    with pytest.raises(junctions.JunctionError, match="0 gates on inp between vss and xp are drawn"):
        junctions.junctions("input_pair", committed, written)


def test_an_instance_of_another_size_fails(committed):
    written = instances(committed)
    first = written[0]
    written[0] = junctions.Instance(first.name, first.drain, first.gate, first.source, first.w_um + 0.5, first.l_um)
    with pytest.raises(junctions.JunctionError, match=f"instance {first.name} has W="):
        junctions.junctions("input_pair", committed, written)


@pytest.mark.parametrize("written, words", [
    ([], "writes no kit MOS instance"),
    (["XM1A_0"], "is not an Instance"),
    (None, "must be a list of Instance"),
])
def test_instances_that_are_no_list_of_instances_fail(committed, written, words):
    with pytest.raises(junctions.JunctionError, match=words):
        junctions.junctions("input_pair", committed, written)


def test_an_instance_written_twice_fails(committed):
    written = instances(committed)
    with pytest.raises(junctions.JunctionError, match="written twice"):
        junctions.junctions("input_pair", committed, written + written[:1])


def test_a_cell_without_mos_fails(committed):
    with pytest.raises(junctions.JunctionError, match="no kit MOS instances in cell cmfb_caps"):
        junctions.diffusion("cmfb_caps", committed)
    assert issubclass(junctions.JunctionError, LayoutError)


@pytest.mark.parametrize("line, words", [
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=3.0 L=1.0 nf=1 m=2", "must give W, L and nf=1 alone"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=3.0 L=1.0 nf=2", "must give W, L and nf=1 alone"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=3.0 L=1.0", "must give W, L and nf=1 alone"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=wide L=1.0 nf=1", "has W=wide"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=3.0 W=3.0 L=1.0 nf=1", "has 'W=3.0'"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=3.0 L 1.0 nf=1", "has 'L'"),
    ("XM1A_0 xp inp tail vss mymodel W=3.0 L=1.0 nf=1", "not a kit MOS"),
    ("XM1A_0 xp inp tail", "is not a kit MOS instance"),
    ("R1 xp tail 1k", "is not a kit MOS instance"),
    ("XM1A_0 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=0 L=1.0 nf=1", "not a positive number"),
])
def test_a_garbled_netlist_line_fails(line, words, committed):
    with pytest.raises(junctions.JunctionError, match=words):
        junctions.junctions("input_pair", committed, junctions.parse_instances(f".subckt x\n{line}\n.ends\n", "input_pair"))


def test_a_missing_device_stops_the_netlist(committed):
    broken = copy.deepcopy(committed)
    del broken["device"]["m1"]
    with pytest.raises(sizing_file.SizingError, match="device m1 is not in the sizing file"):
        junctions.cell_junctions("input_pair", broken)


ONE = [junctions.Instance("X0", "b", "g", "a", 2.0, 0.5), junctions.Instance("X1", "b", "g", "a", 2.0, 0.5)]


def _row():
    island = ["a", Gate("g"), "b", Gate("g"), "a"]
    return draw_row(Row(islands=[island], length=500, finger_width=2000, gate_sides={"g": "top"}, tracks=["a", "b"]), "row")


def test_diffusion_that_no_instance_can_carry_fails():
    """A second island on a net that no instance has."""
    plan = _row()
    drawing = Drawing("row")
    drawing.place(plan.drawing)
    drawing.rect("diff", 5000, 0, 6000, 2000)
    drawing.rect("li1", 5400, 200, 5600, 1800, "c")
    with pytest.raises(junctions.JunctionError, match="diffusion on c lies beside no device"):
        junctions.drawing_junctions("row", drawing, ONE)


def test_uncontacted_diffusion_fails():
    plan = _row()
    drawing = Drawing("row")
    drawing.place(plan.drawing)
    drawing.rect("diff", 5000, 0, 6000, 2000)
    with pytest.raises(junctions.JunctionError, match="is contacted by no net"):
        junctions.drawing_junctions("row", drawing, ONE)


def test_a_gate_with_diffusion_on_one_side_fails():
    """Poly that ends the diffusion leaves a gate with a piece on one side only."""
    plan = _row()
    drawing = Drawing("row")
    drawing.place(plan.drawing)
    x1 = plan.drawing.bbox(["diff"])[2]
    drawing.rect("poly", x1 - 100, -200, x1 + 200, 2200, "g")
    with pytest.raises(junctions.JunctionError, match="source or drain pieces beside it, not two"):
        junctions.drawing_junctions("row", drawing, ONE)


# against Magic's extraction

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The five cells extracted by signoff in a scratch project; a missing tool fails here."""
    paths = extracted.extract(list(junctions.CELLS), tmp_path_factory.mktemp("extracted"), cores=2)
    return {cell: extracted.read(path, cell) for cell, path in paths.items()}


@pytest.fixture(scope="module")
def schematics(committed):
    return {cell: netlist.render(cell, committed) for cell in junctions.CELLS}


def lumps(found):
    """The largest AD or AS of a shorted dummy on each net and device type. ext2spice writes the whole
    diffusion of the net in rows of that type there a second time (doc/misses.rst)."""
    lump = {}
    for device in found.transistors:
        if device.shorted:
            key = (device.drain, _kind(device.model))
            area = max(device.values["ad"], device.values["as"])
            perimeter = max(device.values["pd"], device.values["ps"])
            lump[key] = max(lump.get(key, (0.0, 0.0)), (area, perimeter))
    return lump


@pytest.mark.parametrize("cell", junctions.CELLS)
def test_the_real_devices_agree_with_the_extraction(cell, netlists, schematics, committed):
    """Magic's real fingers carry the drawn diffusion less the dummies' share, which ours carry as well."""
    drawn = junctions.diffusion(cell, committed)
    sums = by_net(schematics[cell])
    for net, diffusion in drawn.items():
        area, perimeter = extracted.diffusion(netlists[cell], net, dummies=False)
        assert area == pytest.approx(sums[net][0] - diffusion.dummy_area_um2, rel=MAGIC, abs=MAGIC), net
        assert perimeter == pytest.approx(sums[net][1] - diffusion.dummy_perimeter_um, rel=MAGIC, abs=MAGIC), net


@pytest.mark.parametrize("cell", junctions.CELLS)
def test_the_whole_net_agrees_with_what_ext2spice_writes_on_a_dummy(cell, netlists, schematics, committed):
    """Where a net has dummies, ext2spice's second copy of its whole diffusion of each device type is our
    sum over that type; where it has none, every terminal of the extraction adds up to our sum."""
    drawn = junctions.diffusion(cell, committed)
    lump = lumps(netlists[cell])
    assert {net for net, _ in lump} == {net for net, diffusion in drawn.items() if diffusion.dummy_area_um2}
    for (net, kind), (area, perimeter) in lump.items():
        ours = by_net(schematics[cell], kind)[net]
        assert area == pytest.approx(ours[0], rel=MAGIC), (net, kind)
        assert perimeter == pytest.approx(ours[1], rel=MAGIC), (net, kind)
    sums = by_net(schematics[cell])
    for net in (net for net, diffusion in drawn.items() if not diffusion.dummy_area_um2):
        area, perimeter = extracted.diffusion(netlists[cell], net)
        assert area == pytest.approx(sums[net][0], rel=MAGIC), net
        assert perimeter == pytest.approx(sums[net][1], rel=MAGIC), net


def test_every_extracted_device_is_a_finger_of_the_netlist(netlists, schematics):
    """The same fingers on both sides, once the shorted dummies are left out, as LVS leaves them out."""
    for cell in junctions.CELLS:
        magic = sorted((device.gate, *sorted((device.drain, device.source))) for device in netlists[cell].transistors
                       if not device.shorted)
        ours = sorted((gate, *sorted((drain, source))) for drain, gate, source, _, _ in devices(schematics[cell]))
        assert magic == ours, cell

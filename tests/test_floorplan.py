import gdstk
import pytest

from arcgm.layout import floorplan
from arcgm.layout.drawing import Drawing, LayoutError

# stand-in cells of known size in nm, each a met1 rectangle with its ports as pins
SIZES = {
    "pload_array": (60000, 10000),
    "ncascode_array": (30000, 5000),
    "input_pair": (22000, 9000),
    "tail_bias": (26000, 12000),
    "cmfb_caps": (26000, 12000),
    "cmfb_switches": (20000, 8000),
}
PORTS = {
    "pload_array": "outp outn vcasp cmfb vdd",
    "ncascode_array": "xp xn outp outn vcasn vss",
    "input_pair": "inp inn xp xn tail vss",
    "tail_bias": "ibias tail vcasn vcasp vbref vdd vss",
    "cmfb_caps": "outp outn cmfb csp_top csp_bottom csn_top csn_bottom",
    "cmfb_switches": "ph1 ph2 vcm vbref outp outn cmfb csp_top csp_bottom csn_top csn_bottom vdd vss",
}


def stand_ins(sizes=SIZES):
    drawings = {}
    for name, (width, height) in sizes.items():
        drawing = Drawing(name)
        box = drawing.rect("met1", -1000, -500, width - 1000, height - 500)
        for net in PORTS[name].split():
            drawing.pin(net, "met1", box)
        drawings[name] = drawing
    return drawings


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_no_two_cells_overlap():
    placed = floorplan.place(stand_ins())
    assert sorted(item.cell for item in placed) == sorted(SIZES)
    for index, one in enumerate(placed):
        for other in placed[index + 1:]:
            assert not _overlap(one.box, other.box), (one.cell, other.cell)


def test_channel_width_against_hand_calculation():
    """tail, inp, inn and vss cross: 2 x 640 nm of margin and 4 x 420 nm of tracks."""
    assert floorplan.channel(["tail", "inp", "inn", "vss"]) == 1280 + 4 * 420 == 2960


@pytest.mark.parametrize("upper, lower", [
    ([{"a", "b"}, {"c"}], [{"b", "c", "d"}]),
    ([{"b", "c", "d"}], [{"a", "b"}, {"c"}]),
])
def test_crossing_nets_in_either_order(upper, lower):
    assert floorplan.crossing(upper, lower) == ["b", "c"]


def test_every_way_of_cutting_the_path_is_tried():
    """Eight ways to cut four cells into shelves, each CMFB cell at the end of one of k shelves or below them."""
    found = floorplan.arrangements()
    assert len(found) == 1 * 2 ** 2 + 3 * 3 ** 2 + 3 * 4 ** 2 + 1 * 5 ** 2 == 104
    assert len(set(found)) == len(found)
    for shelves in found:
        assert sorted(cell for shelf in shelves for cell in shelf) == sorted(floorplan.CELLS)


def test_one_arrangement_against_hand_calculation():
    """Shelves: loads; cascodes and caps; pair and switches; tail and bias.

    Widths: 60; 30 + 2.12 + 26, the cascodes and caps sharing outp and outn (1.28 + 2 x 0.42); 22 + 1.7 + 20,
    the pair and the switches sharing vss alone; 26. The widest is 60.
    Channels: under the loads outp, outn, vcasp, cmfb and vdd cross (3.38). Under the second shelf 13 nets
    cross: the loads' five, xp, xn, vcasn, vss and the four Cs plates (6.74). Under the third tail, vcasn,
    vcasp, vbref, vdd and vss cross (3.8). Heights 10 + 3.38 + 12 + 6.74 + 9 + 3.8 + 12 = 56.92 um.
    """
    groups = floorplan.groups(stand_ins())
    shelves = (("pload_array",), ("ncascode_array", "cmfb_caps"), ("input_pair", "cmfb_switches"), ("tail_bias",))
    placed = floorplan.arrange(groups, shelves)
    x0, y0, x1, y1 = floorplan.outline(placed)
    assert (x1 - x0, y1 - y0) == (60000, 56920)
    boxes = {item.cell: item.box for item in placed}
    assert boxes["cmfb_caps"][0] - boxes["ncascode_array"][2] == 2120
    assert boxes["cmfb_switches"][0] - boxes["input_pair"][2] == 1700


def test_the_least_area_within_the_aspect_limit_is_placed():
    drawings = stand_ins()
    groups = floorplan.groups(drawings)
    areas = []
    for shelves in floorplan.arrangements():
        placed = floorplan.arrange(groups, shelves)
        if floorplan.aspect(placed) <= floorplan.MAX_ASPECT:
            areas.append(floorplan.area_nm2(placed))
    assert floorplan.footprint_nm2(drawings) == min(areas)
    assert floorplan.aspect(floorplan.place(drawings)) <= floorplan.MAX_ASPECT


def test_every_gap_holds_its_channel():
    drawings = stand_ins()
    placed = floorplan.place(drawings)
    for one in placed:
        for other in placed:
            below = one.box[1] >= other.box[3] and one.box[0] < other.box[2] and other.box[0] < one.box[2]
            beside = other.box[0] >= one.box[2] and one.box[1] < other.box[3] and other.box[1] < one.box[3]
            if below:
                assert one.box[1] - other.box[3] >= 2 * floorplan.CHANNEL_MARGIN
            if beside:
                assert other.box[0] - one.box[2] >= 2 * floorplan.CHANNEL_MARGIN


def test_footprint_equals_the_written_bounding_box(tmp_path):
    drawings = stand_ins()
    top = floorplan.telescopic_ota(drawings)
    path = tmp_path / "telescopic_ota.gds"
    top.write_gds(path)
    library = gdstk.read_gds(str(path))
    [cell] = library.top_level()
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) * 1e6 == pytest.approx(floorplan.footprint_nm2(drawings), abs=1e-3)
    assert sorted(reference.cell.name for reference in cell.references) == sorted(SIZES)


def test_a_larger_cell_never_shrinks_the_footprint():
    wider = dict(SIZES, input_pair=(40000, 9000))
    assert floorplan.footprint_nm2(stand_ins(wider)) >= floorplan.footprint_nm2(stand_ins())


def test_cells_that_no_arrangement_keeps_within_the_aspect_limit_are_refused():
    thin = {name: (200000, 1000) for name in SIZES}
    with pytest.raises(LayoutError, match="within 3:1"):
        floorplan.place(stand_ins(thin))


def test_rings_are_carried_up_with_their_cell():
    drawings = stand_ins()
    drawings["input_pair"].groups.append({"name": "m1", "kind": "nmos", "net": "vss", "box": (0, 0, 1000, 1000)})
    top = floorplan.telescopic_ota(drawings)
    placed = {item.cell: item for item in floorplan.place(drawings)}["input_pair"]
    [group] = top.groups
    assert group["box"] == (placed.dx, placed.dy, placed.dx + 1000, placed.dy + 1000)


@pytest.mark.parametrize("missing", ["tail_bias", "cmfb_switches"])
def test_a_missing_cell_is_named(missing):
    drawings = stand_ins()
    del drawings[missing]
    with pytest.raises(LayoutError, match=f"the floorplan needs the cells {missing}"):
        floorplan.place(drawings)


def test_a_placement_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Drawing("top").reference(Drawing("cell"), 2, 0)

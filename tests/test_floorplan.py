import gdstk
import pytest

from arcgm.layout import floorplan
from arcgm.layout.drawing import Drawing, LayoutError

# stand-in cells of known size in nm, each a single met1 rectangle at its own origin
SIZES = {
    "pload_array": (60000, 10000),
    "ncascode_array": (30000, 5000),
    "input_pair": (22000, 9000),
    "tail_bias": (26000, 12000),
    "cmfb_caps": (26000, 12000),
    "cmfb_switches": (20000, 8000),
}


def stand_ins(sizes=SIZES):
    drawings = {}
    for name, (width, height) in sizes.items():
        drawing = Drawing(name)
        drawing.rect("met1", -1000, -500, width - 1000, height - 500)
        drawings[name] = drawing
    return drawings


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_no_two_cells_overlap():
    placed = floorplan.place(stand_ins())
    for index, one in enumerate(placed):
        for other in placed[index + 1:]:
            assert not _overlap(one.box, other.box), (one.cell, other.cell)


def test_every_channel_is_kept_free():
    boxes = {item.cell: item.box for item in floorplan.place(stand_ins())}
    assert boxes["pload_array"][1] - boxes["ncascode_array"][3] == floorplan.channel("below_loads")
    assert boxes["pload_array"][1] - boxes["cmfb_caps"][3] == floorplan.channel("below_loads")
    assert boxes["ncascode_array"][1] - boxes["input_pair"][3] == floorplan.channel("below_cascodes")
    assert boxes["input_pair"][1] - boxes["tail_bias"][3] == floorplan.channel("below_pair")
    assert boxes["cmfb_caps"][1] - boxes["cmfb_switches"][3] == floorplan.channel("below_caps")
    stack_right = max(boxes[cell][2] for cell in ("ncascode_array", "input_pair", "tail_bias"))
    assert boxes["cmfb_caps"][0] - stack_right >= floorplan.channel("beside_stack")


def test_channel_width_against_hand_calculation():
    """below_pair carries tail, inp, inn and vss: 2 x 600 nm of margin and 4 x 560 nm of tracks."""
    assert floorplan.channel("below_pair") == 1200 + 4 * 560 == 3440


def test_footprint_against_hand_calculation():
    """The stack (30 um wide) and the CMFB column (26 um) sit side by side under 60 um of loads.

    Width: the stack is centred under the loads at 15 um, so the CMFB column spans 45 + 5.68 (the channel
    beside the stack, 1.2 + 8 x 0.56) to 76.68 um. Height: 10 um of loads, a 4.56 um channel, then the
    stack's 5 + 2.88 + 9 + 3.44 + 12 = 32.32 um, longer than the CMFB column's 12 + 5.12 + 8 = 25.12 um.
    """
    width = 45000 + floorplan.channel("beside_stack") + 26000
    height = 10000 + floorplan.channel("below_loads") + 5000 + 2880 + 9000 + 3440 + 12000
    assert (width, height) == (76680, 46880)
    assert floorplan.footprint_nm2(stand_ins()) == width * height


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


def test_a_wider_stack_cell_widens_the_footprint():
    wider = dict(SIZES, input_pair=(40000, 9000))
    assert floorplan.footprint_nm2(stand_ins(wider)) > floorplan.footprint_nm2(stand_ins())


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

import pytest

from arcgm.layout.drawing import LayoutError
from arcgm.layout.mos import MIN_GATE_LENGTH, Gate, Row, draw_row, min_finger_width

REFUSED_WIDTH = "too narrow|holds no contact"


def simple_row(tracks, finger_width, length=500):
    """One island with a column on every track net and at least one inner column for the gate to leave by."""
    nets = [f"sd{number}" for number in range(tracks)]
    columns = (nets * 3)[:max(tracks, 3)]
    island = [columns[0]]
    for net in columns[1:]:
        island += [Gate("g"), net]
    return Row(islands=[island], length=length, finger_width=finger_width, gate_sides={"g": "top"}, tracks=nets)


# finger width

@pytest.mark.parametrize("tracks", [1, 2, 3, 4, 5])
def test_row_takes_exactly_the_minimum_finger_width(tracks):
    width = min_finger_width(tracks)
    assert width % 5 == 0
    plan = draw_row(simple_row(tracks, width))
    assert len(plan.tracks) == tracks
    with pytest.raises(LayoutError, match=REFUSED_WIDTH):
        draw_row(simple_row(tracks, width - 5))


def test_minimum_finger_width_against_hand_calculation():
    # With k mcon rows 110 nm inside each diffusion edge, 170 wide and 190 apart (360 pitch),
    # the finger is 2 * 110 + 360 * k - 190 = 360 * k + 30 wide.
    # The met1 strip ends 60 past the outer mcons and a via centre sits 85 + 75 inside a strip end,
    # so the track centres have 360 * (k - 1) + 170 + 2 * 60 - 2 * 160 = 360 * (k - 1) - 30 of room.
    # 3 tracks at a 420 pitch need 840: 360 * (k - 1) >= 870 gives k = 4 and 360 * 4 + 30 = 1470.
    # 4 tracks need 1260: 360 * (k - 1) >= 1290 gives k = 5 and 360 * 5 + 30 = 1830.
    assert min_finger_width(3) == 1470
    assert min_finger_width(4) == 1830


@pytest.mark.parametrize("tracks, error", [(0, ValueError), (-2, ValueError), (2.0, TypeError), ("3", TypeError), (True, TypeError)])
def test_bad_track_count_is_refused(tracks, error):
    with pytest.raises(error, match="track count"):
        min_finger_width(tracks)


# gate length

def test_minimum_gate_length_is_a_contact_and_its_poly_enclosures():
    assert MIN_GATE_LENGTH == 330


def test_row_takes_exactly_the_minimum_gate_length():
    row = Row(
        islands=[["a", Gate(None), "a", Gate("g"), "b", Gate("g"), "a", Gate(None), "a"]],
        length=MIN_GATE_LENGTH, finger_width=2000, gate_sides={"g": "top"}, tracks=["a", "b"],
    )
    x0, x1, _ = draw_row(row).gates[0]
    assert x1 - x0 == MIN_GATE_LENGTH
    row.length = MIN_GATE_LENGTH - 5
    with pytest.raises(LayoutError, match="below the 330 nm that the dummy and strap contacts need"):
        draw_row(row)


# dummies

def test_dummy_between_gates_strapped_on_its_side_is_refused():
    # two islands with a dummy at each inner end, strapped on the dummies' side
    row = Row(
        islands=[["a", Gate("g"), "b", Gate(None), "b"], ["a", Gate(None), "a", Gate("g"), "b"]],
        length=500, finger_width=2000, gate_sides={"g": "top"}, dummy_side="top", tracks=["a", "b"],
    )
    with pytest.raises(LayoutError, match="dummy lies between gates strapped on its own top side"):
        draw_row(row)


def test_dummy_between_gates_strapped_on_the_other_side_is_drawn():
    row = Row(
        islands=[["a", Gate("g"), "b", Gate(None), "b"], ["a", Gate(None), "a", Gate("g"), "b"]],
        length=500, finger_width=2000, gate_sides={"g": "top"}, dummy_side="bottom", tracks=["a", "b"],
    )
    assert len(draw_row(row).gates) == 4


def test_unknown_dummy_side_is_refused():
    row = simple_row(2, 2000)
    row.dummy_side = "left"
    with pytest.raises(LayoutError, match="dummy side left"):
        draw_row(row)


# series stacks

def series_row(internal=("n1", "n2")):
    return Row(
        islands=[["d", Gate(None), "d", Gate("g"), "n1", Gate("g"), "n2", Gate("g"), "s", Gate(None), "s"]],
        length=500, finger_width=2000, gate_sides={"g": "top"}, dummy_side="bottom", tracks=["s", "d"],
        internal=internal,
    )


def test_series_stack_leaves_its_inner_nodes_without_tracks():
    plan = draw_row(series_row())
    assert set(plan.tracks) == {"s", "d"}
    assert [net for _, net, _ in plan.columns].count("n1") == 1


def test_inner_node_not_named_internal_still_needs_a_track():
    with pytest.raises(LayoutError, match=r"columns on \['n2'\] have no track"):
        draw_row(series_row(internal=("n1",)))


@pytest.mark.parametrize("islands, tracks, internal, message", [
    ([["d", Gate("g"), "n1", Gate("g"), "s"]], ["s", "d", "n1"], ("n1",), r"internal nets \['n1'\] also have a track"),
    ([["n1", Gate("g"), "d", Gate("g"), "s"]], ["s", "d"], ("n1",), "internal net n1 is on an island's end column"),
    ([["d", Gate("g"), "n1", Gate("g"), "s", Gate("g"), "n1", Gate("g"), "d"]], ["s", "d"], ("n1",),
     "internal net n1 is on 2 columns, not one"),
])
def test_bad_internal_nets_are_refused(islands, tracks, internal, message):
    row = Row(islands=islands, length=500, finger_width=2000, gate_sides={"g": "top"}, tracks=tracks,
              internal=internal)
    with pytest.raises(LayoutError, match=message):
        draw_row(row)


# a lone finger on its strap side

def lone_finger(dummy_side):
    return Row(islands=[["d", Gate(None), "d", Gate("g"), "s", Gate(None), "s"]], length=500, finger_width=2000,
               gate_sides={"g": "top"}, dummy_side=dummy_side, tracks=["s", "d"])


def test_lone_finger_leaves_by_the_inner_column_beside_it():
    plan = draw_row(lone_finger("bottom"))
    (_, x0, x1), = [(gate, x0, x1) for x0, x1, gate in plan.gates if gate.net == "g"]
    inner = [x for x, _, is_inner in plan.columns if is_inner]
    _, _, _, track_x0, track_x1 = plan.gate_tracks["top"]
    assert track_x0 < min(inner) < x0 and track_x1 < x1


def test_lone_finger_among_its_dummy_heads_is_refused():
    with pytest.raises(LayoutError, match="gate net g has no inner column to leave the row by"):
        draw_row(lone_finger("top"))

import pytest

from arcgm.layout.drawing import LayoutError
from arcgm.layout.mos import MIN_GATE_LENGTH, NARROWEST_FINGER, SHORTEST_GATE, Gate, Row, draw_row, min_finger_width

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


# compact rows: short gates

def single_finger(length, finger_width=420, side="top", **row):
    return Row(islands=[["a", Gate("g"), "b"]], length=length, finger_width=finger_width,
               gate_sides={"g": side}, tracks=["a", "b"], compact=True, **row)


def poly_widths(plan):
    return sorted({x1 - x0 for x0, _, x1, _ in plan.drawing.shapes["poly"]})


def test_compact_row_takes_exactly_the_shortest_gate():
    plan = draw_row(single_finger(SHORTEST_GATE))
    x0, x1, _ = plan.gates[0]
    assert (SHORTEST_GATE, x1 - x0) == (150, 150)
    with pytest.raises(LayoutError, match="gate length 145 nm is below the 150 nm poly width of poly.1a"):
        draw_row(single_finger(SHORTEST_GATE - 5))


def test_short_head_is_padded_to_the_contact_length():
    # (330 - 150) / 2 = 90 nm of poly on each side of the 150 nm gate
    assert poly_widths(draw_row(single_finger(150))) == [150, 330]
    # (330 - 155) / 2 = 87.5 rounds up to 90, so the pad is 335 wide
    assert poly_widths(draw_row(single_finger(155))) == [155, 335]
    assert poly_widths(draw_row(single_finger(MIN_GATE_LENGTH))) == [MIN_GATE_LENGTH]


def test_columns_beside_pads_widen_by_them():
    row = Row(islands=[["a", Gate(None), "a", Gate("g"), "b", Gate("g"), "a", Gate(None), "a"]], length=150,
              finger_width=420, gate_sides={"g": "bottom"}, dummy_side="top", tracks=["a", "b"], compact=True)
    plan = draw_row(row)
    edges = [(x0, x1) for x0, x1, _ in plan.gates]
    gaps = [right[0] - left[1] for left, right in zip(edges, edges[1:])]
    # the dummies are padded and the two-finger run is not, so only the columns beside a dummy widen
    assert gaps == [280 + 90, 280, 280 + 90]


def test_strap_run_of_two_fingers_needs_no_pad():
    row = Row(islands=[["a", Gate("g"), "b", Gate("g"), "a"]], length=150, finger_width=420,
              gate_sides={"g": "top"}, tracks=["a", "b"], compact=True)
    assert 330 not in poly_widths(draw_row(row))


def test_row_that_is_not_compact_keeps_its_gate_length_limit():
    row = single_finger(MIN_GATE_LENGTH - 5, finger_width=2000)
    row.compact = False
    with pytest.raises(LayoutError, match="below the 330 nm that the dummy and strap contacts need"):
        draw_row(row)


# compact rows: narrow fingers

def test_compact_row_takes_exactly_the_narrowest_finger():
    assert draw_row(single_finger(150, NARROWEST_FINGER)).height == 420
    with pytest.raises(LayoutError, match="finger width 415 nm is below the 420 nm channel width of difftap.2"):
        draw_row(single_finger(150, NARROWEST_FINGER - 5))


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_narrow_tracks_leave_the_diffusion_away_from_the_gate_strap(side):
    plan = draw_row(single_finger(150, side=side))
    a, b = plan.tracks["a"], plan.tracks["b"]
    # listed bottom to top, one pitch apart
    assert b[0] - a[0] == 420
    gate = plan.gate_tracks[side]
    if side == "top":
        assert b[1] < gate[1] and a[0] < 0
    else:
        assert a[0] > gate[2] and b[1] > 420


def test_narrow_tracks_with_straps_on_both_sides_are_refused():
    row = Row(islands=[["a", Gate("g"), "b", Gate("h"), "a"]], length=150, finger_width=420,
              gate_sides={"g": "top", "h": "bottom"}, tracks=["a", "b"], compact=True)
    with pytest.raises(LayoutError, match="both sides of the row hold gate straps"):
        draw_row(row)


def test_compact_row_draws_as_before_where_the_old_form_fits():
    def shapes(compact):
        row = Row(islands=[["a", Gate(None), "a", Gate("g"), "b", Gate("g"), "a", Gate(None), "a"]], length=500,
                  finger_width=2000, gate_sides={"g": "top"}, dummy_side="bottom", tracks=["a", "b"], compact=compact)
        return draw_row(row).drawing.shapes

    assert shapes(True) == shapes(False)


# compact rows: gate exits

def test_lone_gate_leaves_by_the_column_beside_it():
    plan = draw_row(single_finger(150))
    _, _, _, x0, x1 = plan.gate_tracks["top"]
    columns = [x for x, _, _ in plan.columns]
    assert any(x0 < x < x1 for x in columns)


def test_lone_gate_between_dummy_heads_on_its_side_is_refused():
    row = Row(islands=[["a", Gate(None), "a", Gate("g"), "b", Gate(None), "b"]], length=150, finger_width=420,
              gate_sides={"g": "top"}, dummy_side="top", tracks=["a", "b"], compact=True)
    with pytest.raises(LayoutError, match="no column beside it that is clear of the dummy heads"):
        draw_row(row)
    row.dummy_side = "bottom"
    assert len(draw_row(row).gates) == 3


@pytest.mark.parametrize("flip", [False, True])
def test_lone_gate_leaves_by_the_nearer_column(flip):
    # the column between the two lone gates widens by both pads, so the outer column beside g is nearer
    island = ["a", Gate("g"), "b", Gate("h"), "c"]
    row = Row(islands=[island[::-1] if flip else island], length=150, finger_width=2000,
              gate_sides={"g": "top", "h": "bottom"}, tracks=["a", "b", "c"], compact=True)
    plan = draw_row(row)
    _, _, _, x0, x1 = plan.gate_tracks["top"]
    exits = [net for x, net, _ in plan.columns if x0 < x < x1]
    assert exits == ["a"]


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

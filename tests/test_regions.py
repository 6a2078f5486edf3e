from itertools import combinations

import pytest

from arcgm.layout import regions


def test_merge_covers_the_union_once():
    boxes = [(0, 0, 100, 50), (50, 25, 150, 100), (0, 0, 100, 50)]
    merged = regions.merge(boxes)
    assert regions.area(merged) == 100 * 50 + 100 * 75 - 50 * 25
    assert not any(regions.overlap(a, b) for a, b in combinations(merged, 2))


def test_merge_keeps_a_tall_box_whole_beside_a_short_one():
    assert sorted(regions.merge([(0, 0, 10, 100), (20, 40, 30, 60)])) == [(0, 0, 10, 100), (20, 40, 30, 60)]


def test_outline_of_an_l_shape():
    edges = regions.outline([(0, 0, 100, 20), (0, 0, 20, 100)])
    assert len(edges) == 6
    assert sum(x1 - x0 + y1 - y0 for x0, y0, x1, y1, _ in edges) == 400
    assert (0, 0, 0, 100, "L") in edges and (20, 20, 20, 100, "R") in edges


def test_cut_leaves_a_frame():
    pieces = regions.cut([(0, 0, 100, 100)], [(40, 40, 60, 60)])
    assert regions.area(pieces) == 100 * 100 - 20 * 20
    assert not any(regions.overlap(piece, (40, 40, 60, 60)) for piece in pieces)


def test_boxes_that_only_touch_share_no_area():
    index = regions.Index([((0, 0, 10, 10), "a"), ((10, 0, 20, 10), "b"), ((0, 0, 5000, 10), "wide")])
    assert [item[1] for item in index.near((10, 0, 11, 5))] == ["b", "wide"]
    assert index.near((9, 0, 10, 5))[0][1] == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_of_two_boxes_beyond_an_edge_is_taken_in_either_order(order):
    near, far = ((200, 0, 300, 100), "near"), ((500, 0, 600, 100), "far")
    facing = regions.Facing([near, far][::order])
    assert facing.nearest((100, 0, 100, 100, "R"), 1000) == [(0, 100, 100, near)]


def test_a_box_just_past_the_reach_is_not_seen():
    facing = regions.Facing([((1100, 0, 1200, 100), "a")])
    assert facing.nearest((100, 0, 100, 100, "R"), 1000)[0][3] is not None
    assert facing.nearest((100, 0, 100, 100, "R"), 995) == [(0, 100, 995, None)]


def test_an_edge_is_split_where_its_nearest_neighbour_changes():
    near, far = ((0, 150, 40, 200), "near"), ((0, 300, 100, 400), "far")
    parts = regions.Facing([near, far]).nearest((0, 100, 100, 100, "T"), 1000)
    assert sorted(parts) == [(0, 40, 50, near), (40, 100, 200, far)]

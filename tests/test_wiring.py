from math import atan, pi

import pytest

from arcgm.layout import wiring
from arcgm.layout.wiring import SUBSTRATE, capacitance_af


def spread(capacitance, near, far):
    m = 0.02 * capacitance
    return 2 / pi * (atan(m * far) - atan(m * near))


def line(y0, height, net, kind="met1"):
    return ((0, y0, 10000, y0 + height), net, kind)


def test_a_lone_line_has_area_and_perimeter_capacitance_to_the_substrate():
    found = capacitance_af([line(0, 1000, "a")], ["a"])
    assert found["a"] == pytest.approx({SUBSTRATE: 25.78 * 10 + 40.57 * 22})


def test_two_lines_couple_by_their_sidewalls_and_shield_each_other():
    found = capacitance_af([line(0, 260, "a"), line(780, 260, "b")], ["a", "b"])
    assert found["a"]["b"] == pytest.approx(44 * 10 / (0.52 + 0.25))
    free = 25.78 * 2.6 + 40.57 * 10.52
    assert found["a"][SUBSTRATE] == pytest.approx(free + 40.57 * 10 * spread(25.78, 0, 0.52))
    assert found["b"] == pytest.approx({"a": found["a"]["b"], SUBSTRATE: found["a"][SUBSTRATE]})


def test_a_neighbour_on_the_same_net_shields_without_coupling():
    found = capacitance_af([line(0, 260, "a"), line(780, 260, "a")], ["a"])
    assert set(found["a"]) == {SUBSTRATE}
    assert found["a"][SUBSTRATE] == pytest.approx(2 * (25.78 * 2.6 + 40.57 * (10.52 + 10 * spread(25.78, 0, 0.52))))


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_nearer_of_two_lines_takes_the_sidewall_coupling(order):
    shapes = [line(0, 260, "a"), line(400, 260, "near"), line(1400, 260, "far")][::order]
    found = capacitance_af(shapes, ["a"])
    assert found["a"]["near"] == pytest.approx(44 * 10 / (0.14 + 0.25))
    assert "far" not in found["a"]


def test_a_line_just_past_the_halo_neither_couples_nor_shields():
    inside = capacitance_af([line(0, 260, "a"), line(260 + wiring.HALO, 260, "b")], ["a"])
    outside = capacitance_af([line(0, 260, "a"), line(260 + wiring.HALO + 5, 260, "b")], ["a"])
    assert inside["a"]["b"] == pytest.approx(44 * 10 / (8 + 0.25))
    assert outside["a"] == pytest.approx({SUBSTRATE: 25.78 * 2.6 + 40.57 * 20.52})


def test_metal_over_local_interconnect_couples_by_area_and_fringe():
    metal = line(0, 260, "a")
    under = ((0, 100, 10000, 200), "b", "li1")
    found = capacitance_af([metal, under], ["a", "b"])
    # the li1 strip lies wholly under the metal, and its long edges fringe up onto the 0.1 um and
    # 0.06 um of metal beyond them
    area = 114.20 * 10 * 0.1
    upward = 34.70 * 10 * (spread(114.20, 0, 0.1) + spread(114.20, 0, 0.06))
    assert found["a"]["b"] == pytest.approx(area + upward, rel=1e-3)
    assert found["b"]["a"] == found["a"]["b"]


def test_fringe_falls_on_a_strip_beside_and_below():
    metal = line(0, 260, "a")
    beside = ((0, 360, 10000, 530), "b", "li1")
    found = capacitance_af([metal, beside], ["a"])
    down = 59.50 * 10 * spread(114.20, 0.1, 0.27)
    up = 34.70 * 10 * spread(114.20, 0.1, 0.36)
    assert found["a"]["b"] == pytest.approx(down + up, rel=1e-3)
    lost = 40.57 * 10 * spread(25.78, 0.1, 0.27)
    assert found["a"][SUBSTRATE] == pytest.approx(25.78 * 2.6 + 40.57 * 20.52 - lost, rel=1e-3)

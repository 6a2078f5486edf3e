import copy

import pytest

from arcgm import layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout.drawing import LayoutError

ROLES = [("input_pair", "m1"), ("ncascode_array", "m2"), ("pload_array", "m3"), ("pload_array", "m4"),
         *(("cmfb_switches", name) for name in ("switch_n", "switch_p", "clock_n", "clock_p"))]
FINGER_WIDTHS = [415, 420, 1000, 1465, 1470, 1475, 1825, 1830, 1835, 2000]
LENGTHS = [145, 150, 325, 330]


def accepts(step, cell, sizing):
    try:
        step(cell, sizing)
    except (sizing_file.SizingError, LayoutError):
        return False
    return True


@pytest.mark.parametrize("cell, name", ROLES)
def test_netlist_and_layout_accept_the_same_sizes(cell, name, sizing):
    disagree = []
    for finger_width in FINGER_WIDTHS:
        for length in LENGTHS:
            trial = copy.deepcopy(sizing)
            part = trial["device"][name]
            part["w"] = finger_width * part["fingers"] / 1000
            part["l"] = length / 1000
            drawn = accepts(layout.build, cell, trial)
            if accepts(netlist.render, cell, trial) != drawn:
                disagree.append((finger_width, length, "layout only" if drawn else "netlist only"))
    assert disagree == []

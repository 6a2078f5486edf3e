import dataclasses

import pytest

from arcgm import sizing as sizing_file
from arcgm.layout import estimate
from arcgm.layout.drawing import Drawing
from arcgm.layout.estimate import EstimateError, NodeCapacitance, node_capacitance
from arcgm.layout.mos import INNER_COLUMN, OUTER_COLUMN


@pytest.fixture
def parts(first_estimate):
    return sizing_file.parts(first_estimate, list(estimate.DEVICES))


def scaled(parts, factor, names=estimate.DEVICES):
    return {name: dataclasses.replace(part, w=part.w * factor, fingers=part.fingers * factor) if name in names else part
            for name, part in parts.items()}


def test_every_node_gets_junction_and_wiring(parts):
    found = node_capacitance(parts)
    assert set(found) == {"outp", "xp", "yp"}
    for node in found.values():
        assert isinstance(node, NodeCapacitance)
        assert node.junction_ff > 0 and node.wiring_ff > 0
        assert node.wiring_ff == pytest.approx(sum(node.wiring_by_net.values()))
        assert node.total_ff == pytest.approx(node.junction_ff + node.wiring_ff)


def test_outp_junction_is_its_inner_columns(parts):
    # outp is on inner columns only, each between two fingers, in the M2 and M3 rows
    m2, m3 = parts["m2"], parts["m3"]
    columns = [(m2.finger_width, m2.fingers // 2), (m3.finger_width, m3.fingers // 2)]
    outp = node_capacitance(parts)["outp"]
    assert outp.junction_area_um2 == pytest.approx(sum(INNER_COLUMN * width * count for width, count in columns) / 1e6)
    assert outp.junction_perimeter_um == pytest.approx(sum(2 * (INNER_COLUMN + width) * count for width, count in columns) / 1e3)
    assert outp.gate_edge_um == pytest.approx(sum(2 * width * count for width, count in columns) / 1e3)
    assert outp.dummy_area_um2 == 0


def test_dummies_take_the_end_columns_of_the_cascode_row(parts):
    # M2's row ends on xp at both sides: an outer column wholly beside a dummy and half an inner one
    width = parts["m2"].finger_width
    xp = estimate.cell_capacitance("ncascode_array", parts)["xp"]
    assert xp.dummy_area_um2 == pytest.approx(2 * (OUTER_COLUMN + INNER_COLUMN / 2) * width / 1e6)


def test_junction_prices_area_sidewall_and_gate_edge():
    nfet = estimate.JUNCTION["nfet_01v8"]
    assert estimate.junction_ff(nfet, 1.0, 5.0, 2.0) == pytest.approx(1.35 + 3 * 0.0367354204 + 2 * 0.238232788)


def test_twice_the_fingers_give_twice_the_outp_junction(parts):
    base, double = node_capacitance(parts), node_capacitance(scaled(parts, 2))
    assert double["outp"].junction_area_um2 == pytest.approx(2 * base["outp"].junction_area_um2)
    assert double["outp"].junction_ff == pytest.approx(2 * base["outp"].junction_ff)
    # the dummy columns at the row ends stay as they are
    for net in ("xp", "yp"):
        assert 1.5 * base[net].junction_area_um2 < double[net].junction_area_um2 < 2 * base[net].junction_area_um2


def test_more_fingers_on_one_device_grow_only_its_own_columns(parts):
    base, more = node_capacitance(parts), node_capacitance(scaled(parts, 2, ["m2"]))
    share = estimate.cell_capacitance("ncascode_array", parts)["outp"].junction_area_um2
    assert more["outp"].junction_area_um2 == pytest.approx(base["outp"].junction_area_um2 + share)
    assert more["yp"].junction_area_um2 == pytest.approx(base["yp"].junction_area_um2)


def test_a_missing_part_is_named(parts):
    del parts["m3"]
    with pytest.raises(EstimateError, match="part m3 is missing"):
        node_capacitance(parts)


@pytest.mark.parametrize("garbled, says", [
    ("m1", "part m2 is not a device from the sizing reader: 'm1'"),
    (None, "part m2 is not a device from the sizing reader: None"),
])
def test_a_part_that_is_no_device_is_named(parts, garbled, says):
    parts["m2"] = garbled
    with pytest.raises(EstimateError, match=says):
        node_capacitance(parts)


@pytest.mark.parametrize("change, says", [
    ({"name": "m3"}, "part m2 holds device m3"),
    ({"fingers": 0}, "part m2: device m2: fingers = 0 must be a whole number of at least 1"),
    ({"fingers": True}, "part m2: w, l and fingers must be whole numbers"),
    ({"model": "nokit_nfet"}, "part m2: device m2: model = 'nokit_nfet' is not one the generator draws"),
    ({"w": 11995, "fingers": 4}, "part m2: device m2: w = 11.995 um does not split into 4 fingers"),
    ({"l": 325}, "part m2: device m2: l = 0.325 um is under the 0.33 um"),
])
def test_a_garbled_part_is_named(parts, change, says):
    parts["m2"] = dataclasses.replace(parts["m2"], **change)
    with pytest.raises(EstimateError, match=says):
        node_capacitance(parts)


def test_the_least_drawable_gate_is_accepted(parts):
    parts["m2"] = dataclasses.replace(parts["m2"], l=330)
    assert node_capacitance(parts)["outp"].junction_area_um2 > 0


def test_parts_that_are_no_mapping_are_refused(parts):
    with pytest.raises(EstimateError, match="parts must map device names to devices, not list"):
        node_capacitance(list(parts.values()))


def test_an_unknown_cell_is_named(parts):
    with pytest.raises(EstimateError, match="no estimate for cell cmfb_caps"):
        estimate.cell_capacitance("cmfb_caps", parts)


def test_a_cell_on_two_junction_models_is_refused(parts):
    devices = {"m3": parts["m3"], "m4": dataclasses.replace(parts["m4"], model="pfet_01v8_lvt")}
    with pytest.raises(EstimateError, match="pload_array holds m3 and m4 on different models"):
        estimate._model("pload_array", devices, ("m3", "m4"))


def test_a_wiring_shape_without_a_net_is_refused():
    drawing = Drawing("bare")
    drawing.rect("li1", 0, 0, 170, 1000)
    with pytest.raises(EstimateError, match=r"bare: the li1 shape at \(0, 0\) nm carries no net"):
        estimate.drawn_conductors("bare", drawing)


def test_diffusion_contacted_by_two_nets_is_refused():
    drawing = Drawing("short")
    drawing.rect("diff", 0, 0, 1000, 1000)
    drawing.rect("li1", 100, 100, 270, 900, "a")
    drawing.rect("li1", 600, 100, 770, 900, "b")
    with pytest.raises(EstimateError, match=r"at \(0, 0\) nm is contacted by \['a', 'b'\], not by exactly one"):
        estimate.drawn_conductors("short", drawing)

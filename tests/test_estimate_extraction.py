import pytest

from arcgm import extracted
from arcgm import sizing as sizing_file
from arcgm.layout import estimate

from conftest import SIZING

# Both figures are measured twice over: by the estimate from the generator's shapes, and by Magic
# from the written GDS. The junction geometry agrees exactly and the wiring within 4 percent for the
# committed sizing (studies/node_capacitance.txt), so 10 percent still catches a factor of 2 anywhere.
TOLERANCE = 0.10
SHARES = [(cell, net) for cell in estimate.CELLS for net in estimate.NODES]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The three cells extracted by signoff in a scratch project; a missing tool fails here."""
    paths = extracted.extract(list(estimate.CELLS), tmp_path_factory.mktemp("extracted"), cores=2)
    return {cell: extracted.read(path, cell) for cell, path in paths.items()}


@pytest.fixture(scope="module")
def shares():
    parts = sizing_file.parts(sizing_file.load(SIZING), list(estimate.DEVICES))
    return {cell: estimate.cell_capacitance(cell, parts) for cell in estimate.CELLS}


def present(shares, netlists):
    return [(cell, net) for cell, net in SHARES if net in shares[cell] or extracted.wiring_ff(netlists[cell], net)]


def test_every_share_is_found_on_both_sides(shares, netlists):
    for cell, net in present(shares, netlists):
        assert net in shares[cell], f"the estimate has no {net} in {cell}"
        assert extracted.wiring_ff(netlists[cell], net), f"the extraction has no {net} in {cell}"
    assert len(present(shares, netlists)) == 5


def test_the_junction_on_the_devices_agrees_with_ad_and_pd(shares, netlists):
    for cell, net in present(shares, netlists):
        found = shares[cell][net]
        area, perimeter = extracted.diffusion(netlists[cell], net, dummies=False)
        assert found.junction_area_um2 - found.dummy_area_um2 == pytest.approx(area, rel=TOLERANCE), (cell, net)
        assert found.junction_perimeter_um - found.dummy_perimeter_um == pytest.approx(perimeter, rel=TOLERANCE), (cell, net)


DUMMY_LUMP = ("ext2spice writes the whole diffusion of xp and yp a second time, on a terminal of a shorted dummy "
              "(doc/misses.rst)")


@pytest.mark.parametrize("net", [
    "outp",
    pytest.param("xp", marks=pytest.mark.xfail(strict=True, reason=DUMMY_LUMP)),
    pytest.param("yp", marks=pytest.mark.xfail(strict=True, reason=DUMMY_LUMP)),
])
def test_the_whole_junction_agrees_with_what_the_netlist_simulates(shares, netlists, net):
    found = [shares[cell][net] for cell in estimate.CELLS if net in shares[cell]]
    sums = [extracted.diffusion(netlists[cell], net) for cell in estimate.CELLS]
    assert sum(share.junction_area_um2 for share in found) == pytest.approx(sum(a for a, _ in sums), rel=TOLERANCE)
    assert sum(share.junction_perimeter_um for share in found) == pytest.approx(sum(p for _, p in sums), rel=TOLERANCE)


def test_the_wiring_of_every_share_agrees_with_the_extraction(shares, netlists):
    for cell, net in present(shares, netlists):
        measured = sum(extracted.wiring_ff(netlists[cell], net).values())
        assert shares[cell][net].wiring_ff == pytest.approx(measured, rel=TOLERANCE), (cell, net)


def test_the_wiring_of_every_node_agrees_with_the_extraction(shares, netlists):
    for net in estimate.NODES:
        estimated = sum(shares[cell][net].wiring_ff for cell in estimate.CELLS if net in shares[cell])
        measured = sum(sum(extracted.wiring_ff(netlists[cell], net).values()) for cell in estimate.CELLS)
        assert estimated == pytest.approx(measured, rel=TOLERANCE), net

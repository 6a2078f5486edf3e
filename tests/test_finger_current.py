import shutil
import subprocess

import numpy as np
import pytest

from arcgm import netlist
from arcgm import sizing as sizing_file
from arcgm.lut import grid, table
from conftest import SIZING
from test_lut_tables import LIBRARY, VALUE

GM_ID = 12.0
VDS = 0.4
VSB = 0.0

DECK = """\
* input_pair as arcgm writes it, beside one wide instance of the same total width
.lib "{library}" tt
.temp 27
.option itl1=100
.include input_pair.spice

vgate gate 0 {vgs}
vm1a drain_a 0 {vds}
vm1b drain_b 0 {vds}
vwide drain_wide 0 {vds}

xpair gate gate drain_a drain_b 0 0 input_pair
xwide drain_wide gate 0 0 {model} W={width} L={length} nf={fingers}

.control
op
let m1a = -i(vm1a)
let m1b = -i(vm1b)
let wide = -i(vwide)
print m1a m1b wide
.endc
.end
"""


def run(deck, folder):
    """Printed `name = value` lines of one ngspice run; a failed or unreadable run fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is not there"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(deck)

    # the iteration limit in the deck stops a run that does not converge; the timeout only guards a hang
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output and "arning" not in output, output

    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = {"m1a", "m1b", "wide"} - values.keys()
    assert not missing, f"ngspice printed no {', '.join(sorted(missing))}:\n{output}"
    return values


@pytest.fixture(scope="module")
def currents(lut_folder, tmp_path_factory):
    sizing = sizing_file.load(SIZING)
    m1 = sizing_file.device(sizing, "m1")
    stored = table.load(lut_folder, m1.model, "tt", 27)

    # a grid point of VGS near the gm/ID, so the prediction is the table as swept
    near = stored.lookup(GM_ID, m1.l_um, VDS, VSB).vgs
    vgs = float(grid.VGS[np.argmin(np.abs(grid.VGS - near))])
    point = stored.point(m1.l_um, vgs, VDS, VSB)
    assert point["gm"] / point["id"] == pytest.approx(GM_ID, rel=0.05)
    predicted = m1.fingers * point["id"] / grid.WIDTH_UM * m1.finger_w_um

    folder = tmp_path_factory.mktemp("finger_current")
    netlist.write("input_pair", sizing, folder)
    simulated = run(DECK.format(library=LIBRARY, vgs=vgs, vds=VDS, model=m1.kit_model,
                                width=m1.w_um, length=m1.l_um, fingers=m1.fingers), folder)
    return predicted, simulated


@pytest.mark.parametrize("side", ["m1a", "m1b"])
def test_each_side_draws_the_table_current(currents, side):
    predicted, simulated = currents
    assert simulated[side] == pytest.approx(predicted, rel=0.01)


def test_one_wide_instance_is_told_apart(currents):
    predicted, simulated = currents
    assert simulated["wide"] != pytest.approx(predicted, rel=0.01)

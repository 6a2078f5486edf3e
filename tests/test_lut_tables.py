import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from arcgm.lut import CORNERS, DEVICES, TEMPERATURES, grid, table
from arcgm.lut.charts import chart_path
from conftest import CASES

LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)(?:,|\s|$)")
INSTANCES = {"nfet_01v8_lvt": "xlvt", "nfet_01v8": "xsvt", "pfet_01v8": "xpch"}


def simulate(deck, folder):
    """Our own ngspice run of a hand-written deck; its printed `name = value` lines."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is not there"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output, output
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_every_table_is_built(lut_folder):
    names = set()
    for device in DEVICES:
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                names.add(table.load(lut_folder, device, corner, temperature).path.name)
    assert len(names) == 45
    assert {path.name for path in lut_folder.glob("*.npz")} == names | {"pelgrom_samples.npz"}


@pytest.mark.parametrize("corner, temperature", [("ss", 125), ("ff", -40)])
def test_table_point_matches_a_direct_operating_point(lut_folder, tmp_path, corner, temperature):
    length, vds, vsb = 1.0, 0.9, 0.2
    vgs = {"n": 0.8, "p": 1.2}
    deck = (CASES / "lut" / "direct_op.spice").read_text().format(
        library=LIBRARY, corner=corner, temperature=temperature, width=grid.WIDTH_UM, length=length,
        vgs_n=vgs["n"], vds_n=vds, vb_n=-vsb, vg_p=-vgs["p"], vd_p=-vds, vsb_p=vsb)
    direct = simulate(deck, tmp_path)
    for device, instance in INSTANCES.items():
        stored = table.load(lut_folder, device, corner, temperature).point(length, vgs[DEVICES[device]], vds, vsb)
        for quantity in ("id", "gm", "gds"):
            simulated = abs(direct[f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"])
            assert stored[quantity] == pytest.approx(simulated, rel=0.01), (device, quantity)


@pytest.mark.parametrize("device, gm_id, length, vds, vsb", [
    ("nfet_01v8_lvt", 12.0, 0.7, 0.63, 0.31),
    pytest.param("pfet_01v8", 9.0, 1.1, 0.47, 0.13, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: gm*ro of pfet_01v8 bends sharply just above the 1.0 um bin edge, "
        "so interpolation between the 1.0 and 1.25 um tables reads 6 percent low"))),
])
def test_lookup_matches_a_direct_simulation_at_its_vgs(lut_folder, tmp_path, device, gm_id, length, vds, vsb):
    point = table.load(lut_folder, device, "tt", 27).lookup(gm_id, length, vds, vsb)
    sign = 1 if DEVICES[device] == "n" else -1
    deck = (CASES / "lut" / "direct_ac.spice").read_text().format(
        library=LIBRARY, corner="tt", temperature=27, device=device, width=grid.WIDTH_UM, length=length,
        vg=sign * point.vgs, vd=sign * vds, vb=-sign * vsb)
    direct = simulate(deck, tmp_path)
    name = f"@m.xdut.msky130_fd_pr__{device}"
    current, gm, gds = (abs(direct[f"{name}[{quantity}]"]) for quantity in ("id", "gm", "gds"))

    assert gm / current == pytest.approx(gm_id, rel=0.02)
    assert point.id_per_w_ua_um == pytest.approx(current / grid.WIDTH_UM * 1e6, rel=0.03)
    assert point.gm_ro == pytest.approx(gm / gds, rel=0.05)
    assert point.cgg_per_w_ff_um == pytest.approx(direct["cgg[0]"] / grid.WIDTH_UM * 1e15, rel=0.02)
    assert point.ft_hz == pytest.approx(direct["ft"], rel=0.10)


def test_charts_are_drawn(lut_folder):
    for device in DEVICES:
        path = chart_path(lut_folder, device)
        assert path.is_file(), f"{path} is missing: make lut draws it"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

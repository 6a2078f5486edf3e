import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arcgm.lut import CORNERS, DEVICES, TEMPERATURES, grid, ngspice, table
from arcgm.lut.charts import chart_path
from conftest import CASES

LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)(?:,|\s|$)")
INSTANCES = {"nfet_01v8_lvt": "xlvt", "nfet_01v8": "xsvt", "pfet_01v8": "xpch"}


def simulate(deck, folder):
    """Our own ngspice run of a hand-written deck; its printed `name = value` lines, with all it printed in output.txt."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is not there"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "output.txt").write_text(output)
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
    assert {path.name for path in lut_folder.glob("*.npz")} == names | {"pelgrom_samples.npz", "noise.npz"}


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


def test_at_current_on_a_grid_point_returns_its_vgs(lut_folder):
    tables = table.load(lut_folder, "nfet_01v8_lvt", "tt", 27)
    stored = tables.point(1.0, 0.66, 0.6, 0.2)
    point = tables.at_current(stored["id"] / grid.WIDTH_UM * 1e6, 1.0, 0.6, 0.2)
    assert point.vgs == 0.66
    assert point.vth == pytest.approx(stored["vth"], rel=1e-9)
    assert point.gm_id == pytest.approx(stored["gm"] / stored["id"], rel=1e-9)
    assert point.gmb_gm == pytest.approx(stored["gmbs"] / stored["gm"], rel=1e-9)
    assert point.cgs_per_w_ff_um == pytest.approx((stored["cgso"] - stored["cgs"]) / grid.WIDTH_UM * 1e15, rel=1e-9)
    assert point.cdd_per_w_ff_um == pytest.approx((stored["cdd"] + stored["cgdo"]) / grid.WIDTH_UM * 1e15, rel=1e-9)


@pytest.mark.parametrize("device, gm_id, length, vds, vsb", [
    ("nfet_01v8_lvt", 12.0, 1.0, 0.6, 0.2),
    ("nfet_01v8_lvt", 12.0, 0.7, 0.63, 0.31),
    ("pfet_01v8", 9.0, 1.75, 0.47, 0.13),
])
def test_at_current_round_trips_with_lookup(lut_folder, device, gm_id, length, vds, vsb):
    tables = table.load(lut_folder, device, "tt", 27)
    looked = tables.lookup(gm_id, length, vds, vsb)
    found = tables.at_current(looked.id_per_w_ua_um, length, vds, vsb)
    assert found.vgs == pytest.approx(looked.vgs, abs=1e-3)
    assert found.gm_id == pytest.approx(gm_id, rel=0.005)


@pytest.mark.parametrize("device, corner, temperature, density, length, vds, vsb", [
    ("nfet_01v8_lvt", "ss", -40, 3.0, 0.7, 0.63, 0.31),
    ("pfet_01v8", "ff", 125, 1.5, 1.75, 0.47, 0.13),
])
def test_at_current_matches_a_direct_operating_point(lut_folder, tmp_path, device, corner, temperature, density,
                                                      length, vds, vsb):
    point = table.load(lut_folder, device, corner, temperature).at_current(density, length, vds, vsb)
    sign = 1 if DEVICES[device] == "n" else -1
    deck = (CASES / "lut" / "direct_bias_op.spice").read_text().format(
        library=LIBRARY, corner=corner, temperature=temperature, device=device, width=grid.WIDTH_UM, length=length,
        vg=sign * point.vgs, vd=sign * vds, vb=-sign * vsb)
    direct = simulate(deck, tmp_path)
    name = f"@m.xdut.msky130_fd_pr__{device}"
    current, gm, gds = (abs(direct[f"{name}[{quantity}]"]) for quantity in ("id", "gm", "gds"))

    assert current / grid.WIDTH_UM * 1e6 == pytest.approx(density, rel=0.03)
    assert point.gm_ro == pytest.approx(gm / gds, rel=0.10)


def swept_crossing(plot, device, floor):
    """VDS (magnitude) where gm/gds of a direct sweep first reaches the floor from below."""
    name = f"@m.xdut.msky130_fd_pr__{device}"
    gain = plot.column(f"{name}[gm]") / plot.column(f"{name}[gds]")
    drain = np.abs(plot.column("v(d)"))
    index = int(np.argmax(gain >= floor))
    assert index > 0 and gain[index] >= floor, f"the sweep starts at or never reaches gm/gds {floor}"
    fraction = (floor - gain[index - 1]) / (gain[index] - gain[index - 1])
    return drain[index - 1] + fraction * (drain[index] - drain[index - 1])


@pytest.mark.parametrize("device, density, length, vsb, floor", [
    ("nfet_01v8", 5.0, 0.5, 0.3, 40.0),
    ("pfet_01v8", 2.0, 1.0, 0.2, 40.0),
])
def test_min_vds_matches_a_direct_vds_sweep(lut_folder, tmp_path, device, density, length, vsb, floor):
    tables = table.load(lut_folder, device, "tt", 27)
    vds = tables.min_vds(density, length, vsb, floor)
    vgs = tables.at_current(density, length, vds, vsb).vgs
    sign = 1 if DEVICES[device] == "n" else -1
    deck = (CASES / "lut" / "direct_vds_sweep.spice").read_text().format(
        library=LIBRARY, corner="tt", temperature=27, device=device, width=grid.WIDTH_UM, length=length,
        vg=sign * vgs, vb=-sign * vsb, start=sign * 0.05, stop=sign * 1.8, step=sign * 0.001)
    simulate(deck, tmp_path)
    crossing = swept_crossing(ngspice.read_raw(tmp_path / "sweep.raw")[0], device, floor)
    assert vds == pytest.approx(crossing, abs=0.025)


def test_charts_are_drawn(lut_folder):
    for device in DEVICES:
        path = chart_path(lut_folder, device)
        assert path.is_file(), f"{path} is missing: make lut draws it"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

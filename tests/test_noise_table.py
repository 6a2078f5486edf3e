import re
from pathlib import Path

import numpy as np
import pytest

from arcgm import cli
from arcgm.devices import Kit
from arcgm.lut import command, grid, noise
from arcgm.lut.grid import LutError, OutsideTablesError
from conftest import CASES
from test_lut import raw_bytes
from test_lut_tables import LIBRARY, simulate

VDS_AXIS = list(noise.VDS)


# synthetic tables: gm/ID falls from 28 /V along the gate steps, a little faster at higher VDS

def synthetic_contents():
    contents = {
        "format": np.array(noise.FORMAT), "library": np.array("synthetic"), "width_um": np.array(grid.WIDTH_UM),
        "frequency_hz": np.array(noise.FREQUENCY_HZ), "corners": np.array(grid.CORNERS),
        "temperatures": np.array(grid.TEMPERATURES), "length_um": np.array(grid.LENGTHS_UM),
        "vds": noise.VDS, "vgs_n": noise.VGS["n"], "vgs_p": noise.VGS["p"],
    }
    for device, polarity in grid.DEVICES.items():
        shape = (len(grid.CORNERS), len(grid.TEMPERATURES), len(grid.LENGTHS_UM), len(noise.VDS), len(noise.VGS[polarity]))
        step = np.broadcast_to(np.arange(shape[-1]), shape)
        vds = np.broadcast_to(noise.VDS[:, None], shape)
        current = 1e-7 * (1 + step)
        contents[f"{device}_id"] = current
        contents[f"{device}_gm"] = current * 28 / (1 + 0.05 * step * (1 + 0.1 * vds))
        contents[f"{device}_gamma"] = 0.6 + 0.02 * step + 0.3 * vds
        contents[f"{device}_flicker"] = 1e-3 * np.exp(0.15 * step) * (1 + vds)
    return contents


def write_contents(folder, contents):
    path = Path(folder) / noise.RESULTS
    with path.open("wb") as handle:
        np.savez(handle, **contents)
    return path


@pytest.fixture
def synthetic(tmp_path):
    write_contents(tmp_path, synthetic_contents())
    return noise.load(tmp_path)


def grid_gm_id(contents, step, vds_index, device="nfet_01v8_lvt"):
    index = (0, 1, 5, vds_index, step)
    return float(contents[f"{device}_gm"][index] / contents[f"{device}_id"][index])


def test_lookup_on_a_grid_point_gives_the_stored_factors(synthetic):
    contents = synthetic_contents()
    factors = synthetic.factors("nfet_01v8_lvt", "tt", 27, grid_gm_id(contents, 10, 4), 1.0, 0.3)
    assert factors.gamma == pytest.approx(contents["nfet_01v8_lvt_gamma"][0, 1, 5, 4, 10], rel=1e-9)
    assert factors.flicker_1mhz == pytest.approx(contents["nfet_01v8_lvt_flicker"][0, 1, 5, 4, 10], rel=1e-9)


@pytest.mark.parametrize("first, second", [(10, 11), (11, 10)])
def test_lookup_between_gate_steps_lies_between_them(synthetic, first, second):
    contents = synthetic_contents()
    middle = (grid_gm_id(contents, first, 4) + grid_gm_id(contents, second, 4)) / 2
    factors = synthetic.factors("nfet_01v8_lvt", "tt", 27, middle, 1.0, 0.3)
    for quantity, found in (("gamma", factors.gamma), ("flicker", factors.flicker_1mhz)):
        ends = sorted(contents[f"nfet_01v8_lvt_{quantity}"][0, 1, 5, 4, [first, second]])
        assert ends[0] < found < ends[1], quantity


def test_lookup_between_drain_steps_lies_between_them(synthetic):
    low = synthetic.factors("pfet_01v8", "ss", 125, 12.0, 0.5, 0.3)
    high = synthetic.factors("pfet_01v8", "ss", 125, 12.0, 0.5, 0.35)
    middle = synthetic.factors("pfet_01v8", "ss", 125, 12.0, 0.5, 0.32)
    assert low.gamma < middle.gamma < high.gamma
    assert low.flicker_1mhz < middle.flicker_1mhz < high.flicker_1mhz


def test_kit_reads_the_noise_table(tmp_path):
    write_contents(tmp_path, synthetic_contents())
    factors = Kit(tmp_path).noise("nfet_01v8", ("ff", -40), 12.0, 4.0, 0.6)
    assert factors == noise.load(tmp_path).factors("nfet_01v8", "ff", -40, 12.0, 4.0, 0.6)
    assert factors.gamma > 0 and factors.flicker_1mhz > 0


def gm_id_range(contents, vds_index):
    return grid_gm_id(contents, -1, vds_index), grid_gm_id(contents, 0, vds_index)


def test_lookup_just_inside_the_gm_id_range_passes_and_just_outside_fails(synthetic):
    # between VDS 0.3 and 0.35 the lower end is the one at 0.3, where gm/ID falls less
    contents = synthetic_contents()
    low, high = gm_id_range(contents, 4)
    assert gm_id_range(contents, 5)[0] < low and gm_id_range(contents, 5)[1] == pytest.approx(high)
    for inside in (low * 1.0001, high * 0.9999):
        synthetic.factors("nfet_01v8_lvt", "tt", 27, inside, 1.0, 0.32)
    for outside in (low * 0.9999, high * 1.0001):
        with pytest.raises(OutsideTablesError, match=r"gm/ID .* /V is outside the noise table's .* to .* /V "
                                                     r"for nfet_01v8_lvt at tt, 27 C, L 1 um, VDS 0.32 V"):
            synthetic.factors("nfet_01v8_lvt", "tt", 27, outside, 1.0, 0.32)


@pytest.mark.parametrize("shortened", [4, 5])
def test_gm_id_range_is_what_both_drain_steps_give(tmp_path, shortened):
    # a deep dip near the bottom of the gate steps ends one branch early, at either neighbour
    contents = synthetic_contents()
    contents["nfet_01v8_lvt_gm"][0, 1, 5, shortened, 5] *= 0.5
    write_contents(tmp_path, contents)
    tables = noise.load(tmp_path)
    top = grid_gm_id(contents, 6, shortened)
    other = grid_gm_id(contents, 0, 9 - shortened)
    assert top < other
    tables.factors("nfet_01v8_lvt", "tt", 27, top * 0.999, 1.0, 0.32)
    with pytest.raises(OutsideTablesError, match="gm/ID"):
        tables.factors("nfet_01v8_lvt", "tt", 27, top * 1.001, 1.0, 0.32)


@pytest.mark.parametrize("vds, passes", [(0.1, True), (1.0, True), (0.0999, False), (1.0001, False)])
def test_lookup_at_and_past_the_vds_ends(synthetic, vds, passes):
    if passes:
        synthetic.factors("nfet_01v8", "tt", 27, 20.0, 0.5, vds)
    else:
        with pytest.raises(OutsideTablesError, match=r"VDS .* V is outside the table's 0.1 to 1 V"):
            synthetic.factors("nfet_01v8", "tt", 27, 20.0, 0.5, vds)


def test_length_off_the_table_lengths_fails(synthetic):
    synthetic.factors("nfet_01v8", "tt", 27, 20.0, 0.33, 0.3)
    with pytest.raises(OutsideTablesError, match=r"L 0.7 um is not one of the noise table's lengths"):
        synthetic.factors("nfet_01v8", "tt", 27, 20.0, 0.7, 0.3)


@pytest.mark.parametrize("corner", [("nokit", 27), ("tt", 26), ("tt_mm", 27)])
def test_unknown_corner_fails(synthetic, corner):
    with pytest.raises(LutError, match=r"corner .* is not in the noise table .* which holds tt, ss, ff, sf, fs"):
        synthetic.factors("nfet_01v8", *corner, 20.0, 0.5, 0.3)


def test_corner_that_the_table_does_not_hold_fails(tmp_path):
    contents = synthetic_contents()
    contents["corners"] = np.array(grid.CORNERS[:3])
    for device in grid.DEVICES:
        for quantity in noise.QUANTITIES:
            contents[f"{device}_{quantity}"] = contents[f"{device}_{quantity}"][:3]
    write_contents(tmp_path, contents)
    tables = noise.load(tmp_path)
    tables.factors("nfet_01v8", "ff", 125, 20.0, 0.5, 0.3)
    with pytest.raises(LutError, match=r"corner \('sf', 125\) is not in the noise table"):
        tables.factors("nfet_01v8", "sf", 125, 20.0, 0.5, 0.3)


def test_unknown_device_fails(synthetic):
    with pytest.raises(LutError, match="device 'nfet_g5v0d10v5' is not in the noise table"):
        synthetic.factors("nfet_g5v0d10v5", "tt", 27, 20.0, 0.5, 0.3)


# missing and damaged table files

def test_missing_table_fails(tmp_path):
    with pytest.raises(LutError, match="is not there; build it with arcgm lut"):
        Kit(tmp_path).noise("nfet_01v8", ("tt", 27), 20.0, 0.5, 0.3)


def test_damaged_table_files_fail(tmp_path):
    path = write_contents(tmp_path, synthetic_contents())
    whole = path.read_bytes()
    for damaged in (whole[: len(whole) // 2], b"not an archive", b""):
        path.write_bytes(damaged)
        with pytest.raises(LutError, match="unreadable .*rebuild it with arcgm lut"):
            noise.load(tmp_path)
    with path.open("wb") as handle:
        np.save(handle, np.zeros(3))
    with pytest.raises(LutError, match="not an npz archive; rebuild it with arcgm lut"):
        noise.load(tmp_path)


def changed(key, value):
    def change(contents):
        contents[key] = value(contents[key]) if callable(value) else value
    return change


def dropped(key):
    return lambda contents: contents.pop(key)


@pytest.mark.parametrize("change, message", [
    (dropped("pfet_01v8_flicker"), "lacks pfet_01v8_flicker"),
    (changed("format", np.array("arcgm-noise-0")), "not in format arcgm-noise-1"),
    (changed("vds", lambda values: values + 0.01), "vds differs from the noise decks"),
    (changed("width_um", np.array(2.0)), "width_um differs"),
    (changed("corners", np.arange(5.0)), "garbled corner names"),
    (changed("nfet_01v8_gamma", lambda values: values[..., :-1]), "nfet_01v8_gamma is float64 of shape"),
    (changed("nfet_01v8_gm", lambda values: np.where(values > values.min(), values, np.nan)), "not positive everywhere"),
    (changed("pfet_01v8_flicker", lambda values: values * 0), "pfet_01v8_flicker is not positive everywhere"),
    (changed("nfet_01v8_lvt_gamma", lambda values: values.astype(str)), "nfet_01v8_lvt_gamma is <U"),
])
def test_garbled_table_fails(tmp_path, change, message):
    contents = synthetic_contents()
    change(contents)
    write_contents(tmp_path, contents)
    with pytest.raises(LutError, match=message) as caught:
        noise.load(tmp_path)
    assert "arcgm lut" in str(caught.value)


@pytest.mark.parametrize("value", [float("nan"), "many", True])
def test_lookup_of_a_non_number_fails(synthetic, value):
    with pytest.raises(LutError, match="gm/ID .* is not a number|outside"):
        synthetic.factors("nfet_01v8", "tt", 27, value, 0.5, 0.3)


# decks and runs

def test_one_deck_loads_the_kit_once_and_holds_one_polarity():
    text = noise.deck_text(noise.Deck("ss", "p"))
    assert text.count(".lib ") == 1 and '" ss' in text
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(grid.LENGTHS_UM)
    assert all("sky130_fd_pr__pfet_01v8 w=3 " in line for line in instances)
    assert "foreach temperature -40 27 125" in text and "alter vg dc = -$vgs" in text


def test_sweep_count_that_differs_from_the_deck_fails(tmp_path):
    (tmp_path / noise.OPERATING_RAW).write_bytes(raw_bytes([("DC transfer characteristic", ["v(v-sweep)"], [[0.1]])]))
    with pytest.raises(LutError, match="holds 1 sweeps, expected 33"):
        noise.read_deck(noise.Deck("tt", "n"), tmp_path)


def failed_deck():
    return "noise_tt_nmos", "ngspice failed"


def finished_task(folder):
    return "pelgrom", None


def test_failed_noise_run_leaves_no_table(tmp_path, monkeypatch):
    write_contents(tmp_path, synthetic_contents())
    monkeypatch.setattr(noise, "tasks", lambda folder: [(failed_deck, ())])
    with pytest.raises(LutError, match="1 of 1 ngspice runs failed"):
        command.noise_only(1, tmp_path)
    assert not (tmp_path / noise.RESULTS).exists()


def test_whole_run_with_a_failed_noise_deck_leaves_no_table_and_no_stamp(tmp_path, monkeypatch):
    write_contents(tmp_path, synthetic_contents())
    (tmp_path / command.STAMP).write_text("an older run\n")
    monkeypatch.setattr(noise, "tasks", lambda folder: [(failed_deck, ())])
    monkeypatch.setattr(command.pelgrom, "task", finished_task)
    with pytest.raises(LutError, match="1 of 2 ngspice runs failed"):
        command.sweep([], True, 1, tmp_path)
    assert not (tmp_path / noise.RESULTS).exists()
    assert not (tmp_path / command.STAMP).exists()


@pytest.mark.parametrize("arguments, message", [
    (["--noise", "--device", "nfet_01v8"], "--noise builds the whole noise table and takes no --device"),
    (["--noise", "--plot"], "--plot and --noise are separate runs"),
])
def test_noise_run_refuses_a_selection(tmp_path, capsys, arguments, message):
    out = tmp_path / "lut"
    assert cli.main(["lut", "--out", str(out), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_deck_arrays_write_no_table(tmp_path):
    with pytest.raises(LutError, match="the noise arrays of noise_tt_nmos can't be read"):
        noise.write_results(tmp_path)
    assert not (tmp_path / noise.RESULTS).exists()


# the built table against direct runs of one device

@pytest.fixture(scope="session")
def built(lut_folder):
    tables = noise.load(lut_folder)
    assert tables.corners == list(grid.CORNERS) and tables.temperatures == list(grid.TEMPERATURES)
    return lut_folder


def white_level(direct):
    """The noise and its frequency at the first decade above 1 MHz where the device's flicker part is under 1 percent.

    The first such decade, not the last: at 10 GHz the parasitic resistances of nfet_01v8 near weak
    inversion at 125 C add a third to its noise.
    """
    assert direct["frequency[4]"] == pytest.approx(1e10)
    for decade in range(1, 5):
        if direct[f"flicker_{decade}"] < 0.01 * direct[f"total_{decade}"]:
            return direct[f"total_{decade}"], 10 ** (6 + decade)
    raise AssertionError("the flicker part stays above 1 percent up to 10 GHz")


@pytest.mark.parametrize("device, corner, temperature, gm_id, length, vds", [
    ("nfet_01v8_lvt", "tt", 27, 17.0, 1.0, 0.3),
    ("pfet_01v8", "tt", 27, 12.0, 0.5, 0.3),
    ("nfet_01v8", "ss", 125, 19.0, 0.5, 0.3),
    ("nfet_01v8", "ff", -40, 19.0, 0.5, 0.3),
])
def test_lookup_matches_a_direct_noise_run(built, tmp_path, device, corner, temperature, gm_id, length, vds):
    kit = Kit(built)
    point = kit.table(device, (corner, temperature)).lookup(gm_id, length, vds, 0.0)
    sign = 1 if grid.DEVICES[device] == "n" else -1
    deck = (CASES / "lut" / "direct_noise.spice").read_text().format(
        library=LIBRARY, corner=corner, temperature=temperature, device=device, width=grid.WIDTH_UM,
        length=length, vg=sign * point.vgs, vd=sign * vds)
    direct = simulate(deck, tmp_path)
    name = f"@m.xdut.msky130_fd_pr__{device}"
    current, gm = abs(direct[f"{name}[id]"]), direct[f"{name}[gm]"]
    assert gm / current == pytest.approx(gm_id, rel=0.02)

    factors = kit.noise(device, (corner, temperature), gm / current, length, vds)
    four_kt_gm = noise.thermal_voltage_factor(temperature) * gm
    thermal, _ = white_level(direct)
    assert four_kt_gm * (factors.gamma + factors.flicker_1mhz) == pytest.approx(direct["total_0"], rel=0.03)
    assert factors.gamma == pytest.approx(thermal / four_kt_gm, rel=0.03)
    assert factors.flicker_1mhz == pytest.approx(direct["flicker_0"] / four_kt_gm, rel=0.03)


def test_noise_steps_are_points_of_the_sweep_axes():
    assert set(noise.VGS["n"]) <= set(grid.VGS) and set(noise.VGS["p"]) <= set(grid.VGS)
    assert set(noise.VDS) <= set(grid.VDS)
    assert noise.VDS[0] <= 0.15 and noise.VDS[-1] >= 0.6


# BSIM4 with tnoimod = 1, as ngspice computes it (b4noi.c and b4ld.c): the drain noise is
# 4kT (Vdseff / ID) ((rnoia (gm + gmbs) + gds)^2 - rnoib^2 (gm + gmbs + gds)^2). We leave out the terms in
# tnoia and tnoib, which grow with (Vgsteff / EsatL)^2 and so are small on a long gate, and take vdsat for
# Vdseff in saturation.
NOISE_PARAMETER = re.compile(r"^\s*(rnoia|rnoib)\s+([-+0-9.eE]+)\s*$")
HAND_INSTANCES = {"nfet_01v8_lvt": "xlvt", "nfet_01v8": "xsvt", "pfet_01v8": "xpch"}


def noise_parameters(folder):
    lines = (folder / "output.txt").read_text().splitlines()
    found = [(match.group(1), float(match.group(2))) for match in map(NOISE_PARAMETER.match, lines) if match]
    assert [name for name, _ in found] == ["rnoia", "rnoib"] * 3, found
    return {device: dict(found[2 * index:2 * index + 2]) for index, device in enumerate(HAND_INSTANCES)}


def test_long_channel_gamma_follows_the_kit_noise_model(built, tmp_path):
    kit, length, vds, gm_id = Kit(built), 4.0, 0.6, 6.0
    gates = {device: kit.table(device, ("tt", 27)).lookup(gm_id, length, vds, 0.0).vgs for device in HAND_INSTANCES}
    deck = (CASES / "lut" / "hand_noise.spice").read_text().format(
        library=LIBRARY, width=grid.WIDTH_UM, length=length, vd=vds, vd_p=-vds, vg_n_lvt=gates["nfet_01v8_lvt"],
        vg_n=gates["nfet_01v8"], vg_p=-gates["pfet_01v8"])
    direct = simulate(deck, tmp_path)
    parameters = noise_parameters(tmp_path)
    for device, instance in HAND_INSTANCES.items():
        name = f"@m.{instance}.msky130_fd_pr__{device}"
        current, gm, gmbs, gds, vdsat = (abs(direct[f"{name}[{quantity}]"])
                                         for quantity in ("id", "gm", "gmbs", "gds", "vdsat"))
        beta, theta = parameters[device]["rnoia"], parameters[device]["rnoib"]
        hand = vdsat / current * ((beta * (gm + gmbs) + gds) ** 2 - theta ** 2 * (gm + gmbs + gds) ** 2) / gm
        assert kit.noise(device, ("tt", 27), gm / current, length, vds).gamma == pytest.approx(hand, rel=0.03), device

import math
import re

import numpy as np
import pytest

from arcgm import cli
from arcgm.layout.roles import ROLES, UNIT_FINGER_WIDTH, drawn_minimum
from arcgm.lut import build, decks, grid, ngspice, table
from arcgm.lut.grid import LutError
from conftest import CASES

LUT_CASES = CASES / "lut"
JOB = grid.job("nfet_01v8", "tt", 27)


# raw files

def raw_bytes(plots):
    blob = b""
    for name, variables, data in plots:
        lines = ["Title: test", f"Plotname: {name}", "Flags: real", f"No. Variables: {len(variables)}",
                 f"No. Points: {len(data)}", "Variables:"]
        lines += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(variables)]
        blob += ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes()
    return blob


def test_raw_file_gives_every_plot(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_bytes([("first", ["v(a)", "v(b)"], [[1, 2], [3, 4], [5, 6]]),
                                ("second", ["v(a)"], [[7]])]))
    plots = ngspice.read_raw(path)
    assert [plot.name for plot in plots] == ["first", "second"]
    assert plots[0].column("v(b)").tolist() == [2, 4, 6]
    assert plots[1].column("v(a)").tolist() == [7]


@pytest.mark.parametrize("damage, message", [
    (lambda blob: blob[:-8], "truncated"),
    (lambda blob: blob[:blob.index(b"Binary:")], "ends inside a header"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: complex"), "only real"),
    (lambda blob: blob.replace(b"No. Variables: 2", b"No. Variables: 3"), "declares 3"),
    (lambda blob: blob.replace(b"No. Points: 3", b"No. Points: many"), "No. Points"),
    (lambda blob: blob.replace(b"Plotname: first", b"Plotname first"), "garbled header"),
    (lambda blob: b"", "holds no plot"),
])
def test_damaged_raw_file_fails(tmp_path, damage, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(damage(raw_bytes([("first", ["v(a)", "v(b)"], [[1, 2], [3, 4], [5, 6]])])))
    with pytest.raises(LutError, match=message):
        ngspice.read_raw(path)


def test_missing_raw_file_and_vector_fail(tmp_path):
    with pytest.raises(LutError, match="not there"):
        ngspice.read_raw(tmp_path / "none.raw")
    path = tmp_path / "one.raw"
    path.write_bytes(raw_bytes([("first", ["v(a)"], [[1]])]))
    with pytest.raises(LutError, match="no vector v\\(b\\)"):
        ngspice.read_raw(path)[0].column("v(b)")


# ngspice runs and table files

@pytest.mark.parametrize("case, message", [
    ("unknown_device.spice", "unknown subckt"),
    ("missing_vector.spice", "nosuchnode"),
    ("wrong_sweep.spice", "plots, expected one"),
])
def test_failed_deck_writes_no_table(tmp_path, case, message):
    out = tmp_path / "out"
    out.mkdir()
    stale = build.table_path(out, JOB)
    stale.write_bytes(b"an older table")
    with pytest.raises(LutError, match=message):
        build.sweep_table(JOB, tmp_path / "run", out, (LUT_CASES / case).read_text())
    assert list(out.iterdir()) == []


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LutError, match="ngspice is not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run")


def test_deck_sweeps_the_generator_finger(monkeypatch):
    deck = decks.sweep(JOB)
    widths = set(re.findall(r" w=(\S+) ", deck))
    lengths = re.findall(r" l=(\S+) ", deck)
    assert widths == {f"{UNIT_FINGER_WIDTH / 1000:g}"}
    assert float(lengths[0]) == 0.33
    assert len(lengths) == len(grid.LENGTHS_UM) == 12 and float(lengths[-1]) == 4.0


def test_unit_finger_fits_every_drawn_role():
    for name in ROLES:
        minimum = drawn_minimum(name)
        if minimum is not None:
            assert UNIT_FINGER_WIDTH >= minimum[0], name


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LutError, match="PDK_ROOT"):
        decks.sweep(JOB)


@pytest.mark.parametrize("axis, arguments", [
    ("corner", ("nfet_01v8", "nokit", 27)),
    ("device", ("nokit", "tt", 27)),
    ("temperature", ("nfet_01v8", "tt", 26)),
])
def test_unknown_job_is_refused(axis, arguments):
    with pytest.raises(LutError, match=f"{axis} .* is not one of the tables' {axis}s"):
        grid.job(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "corner 'nokit' is not one of the tables' corners \\(tt, ss, ff, sf, fs\\)"),
    (["-j", "0"], "-j 0"),
    (["--plot", "--device", "nfet_01v8"], "--plot draws every device at tt, 27 C and takes no --device"),
])
def test_lut_command_refuses(tmp_path, capsys, arguments, message):
    out = tmp_path / "lut"
    assert cli.main(["lut", "--out", str(out), *arguments]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_empty_out_is_refused(capsys):
    assert cli.main(["lut", "--plot", "--out", ""]) == 1
    assert "--out is empty" in capsys.readouterr().err


def test_plot_without_tables_fails(tmp_path, capsys):
    assert cli.main(["lut", "--plot", "--out", str(tmp_path)]) == 1
    assert "build it with make lut" in capsys.readouterr().err


# synthetic tables: a square law above a threshold that softens over 20 mV, so gm/ID = 2 / (vgs - vt) in strong inversion

def synthetic_arrays(vt=0.3, soft=0.02):
    length = np.array(grid.LENGTHS_UM)[:, None, None, None]
    vsb = grid.VSB[None, :, None, None]
    vds = grid.VDS[None, None, :, None]
    vgs = grid.VGS[None, None, None, :]
    shape = np.broadcast(length, vsb, vds, vgs).shape
    excess = (vgs - vt - 0.1 * vsb) / soft
    overdrive = soft * np.log1p(np.exp(excess))
    current = 1e-4 * grid.WIDTH_UM / length * overdrive ** 2 * (1 + 0.1 * vds)
    arrays = {quantity: np.zeros(shape) for quantity in grid.QUANTITIES}
    arrays["id"] = np.broadcast_to(current, shape).copy()
    arrays["gm"] = np.broadcast_to(2 * current / overdrive / (1 + np.exp(-excess)), shape).copy()
    arrays["gds"] = arrays["id"] * 0.1 / length
    arrays["gmbs"] = 0.2 * arrays["gm"]
    arrays["cgg"] = np.broadcast_to(1e-15 * grid.WIDTH_UM * length, shape).copy()
    arrays["cgs"] = -0.6 * arrays["cgg"]
    arrays["cdd"][:] = 0.3e-15 * grid.WIDTH_UM
    arrays["vth"] = np.broadcast_to(vt + 0.1 * vsb, shape).copy()
    return arrays


def write_synthetic(folder, job=JOB, arrays=None, **changes):
    path = build.write_table(build.table_path(folder, job), job, synthetic_arrays() if arrays is None else arrays,
                             "synthetic")
    if changes:
        with np.load(path) as contents:
            data = {key: contents[key] for key in contents.files}
        data.update(changes)
        for key in [key for key, value in changes.items() if value is None]:
            del data[key]
        np.savez(path, **data)
    return path


def test_table_round_trip(tmp_path):
    write_synthetic(tmp_path)
    tables = table.load(tmp_path, *vars(JOB).values())
    point = tables.point(1.0, 0.8, 0.9, 0.2)
    assert point["id"] == pytest.approx(synthetic_arrays()["id"][5, 1, 17, 40], rel=1e-6)


def test_plain_array_under_a_table_name_fails(tmp_path):
    np.save(build.table_path(tmp_path, JOB), np.zeros(3))
    build.table_path(tmp_path, JOB).with_suffix(".npz.npy").rename(build.table_path(tmp_path, JOB))
    with pytest.raises(LutError, match="not an npz archive"):
        table.load(tmp_path, *vars(JOB).values())


@pytest.mark.parametrize("damage, message", [
    ("truncate", "unreadable"),
    ("garble", "unreadable"),
    ("missing", "not there"),
])
def test_damaged_table_file_fails(tmp_path, damage, message):
    path = write_synthetic(tmp_path)
    if damage == "truncate":
        path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    elif damage == "garble":
        path.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 4)
    else:
        path.unlink()
    with pytest.raises(LutError, match=message):
        table.load(tmp_path, *vars(JOB).values())


@pytest.mark.parametrize("changes, message", [
    ({"gm": None}, "lacks gm"),
    ({"device": np.array("nfet_01v8_lvt")}, "holds"),
    ({"temperature": np.array(125)}, "holds"),
    ({"width_um": np.array(2.5)}, "2.5 um fingers"),
    ({"format": np.array("arcgm-lut-0")}, "format"),
    ({"vgs": grid.VGS[::-1].copy()}, "axis vgs differs from the sweep grid"),
    ({"vgs": grid.VGS * 1000}, "axis vgs differs"),
    ({"vgs": np.where(grid.VGS == 0.8, np.nan, grid.VGS)}, "axis vgs differs"),
    ({"vds": grid.VDS[:-1].copy()}, "axis vds differs"),
    ({"vds": np.array(0.9)}, "axis vds differs"),
    ({"temperature": np.array("warm")}, "temperature is not a single int"),
    ({"width_um": np.zeros(0)}, "width_um is not a single float"),
    ({"gm": np.full(synthetic_arrays()["gm"].shape, "1e-5")}, "gm is <U4 of shape"),
    ({"gds": np.zeros(3)}, "shape"),
])
def test_wrong_table_contents_fail(tmp_path, changes, message):
    write_synthetic(tmp_path, **changes)
    with pytest.raises(LutError, match=message):
        table.load(tmp_path, *vars(JOB).values())


@pytest.mark.parametrize("quantity, value, name", [
    ("id", -1.0, "id"), ("gds", -1.0, "gds"), ("cgso", -1.0, "cgg \\+ cgso \\+ cgdo"), ("gm", -1.0, "gm"),
    ("gmbs", 0.0, "gmbs"), ("cdd", -1.0, "cdd \\+ cgdo"), ("cgs", 1.0, "cgso - cgs"),
])
def test_table_with_a_value_that_is_not_positive_fails(tmp_path, quantity, value, name):
    arrays = synthetic_arrays()
    arrays[quantity][3, 2, 1, 0] = value
    write_synthetic(tmp_path, **{quantity: arrays[quantity].astype(np.float32)})
    with pytest.raises(LutError, match=f"{name} is not positive everywhere"):
        table.load(tmp_path, *vars(JOB).values())


def test_table_with_nan_fails(tmp_path):
    arrays = synthetic_arrays()
    arrays["gds"][3, 2, 1, 0] = np.nan
    write_synthetic(tmp_path, **{"gds": arrays["gds"].astype(np.float32)})
    with pytest.raises(LutError, match="gds holds non-finite"):
        table.load(tmp_path, *vars(JOB).values())


# lookups

@pytest.fixture
def synthetic(tmp_path):
    write_synthetic(tmp_path)
    return table.load(tmp_path, *vars(JOB).values())


def test_lookup_follows_square_law(synthetic):
    point = synthetic.lookup(10.0, 1.0, 0.9, 0.0)
    # gm/ID = 2/Vov, so Vov = 0.2 V, and ID/W = 1e-4 A/V2 / L * Vov^2 * (1 + 0.1 VDS)
    assert point.vgs == pytest.approx(0.5, abs=0.005)
    assert point.id_per_w_ua_um == pytest.approx(100 * 0.04 * 1.09, rel=0.03)
    assert point.gm_ro == pytest.approx(10.0 / 0.1, rel=0.01)
    assert point.cgg_per_w_ff_um == pytest.approx(1.0, rel=0.01)
    assert point.ft_hz == pytest.approx(10.0 * 4.36e-6 * 3 / (2 * math.pi * 3e-15), rel=0.03)


def test_lookup_between_lengths_follows_power_law(synthetic):
    inside = synthetic.lookup(10.0, 0.7, 0.9, 0.0)
    assert inside.id_per_w_ua_um == pytest.approx(100 * 0.04 * 1.09 / 0.7, rel=0.03)
    assert inside.cgg_per_w_ff_um == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("gm_id, length, vds, vsb, axis", [
    (10.0, 0.3299, 0.9, 0.0, "L 0.3299 um is outside the table's 0.33 to 4 um"),
    (10.0, 4.001, 0.9, 0.0, "L 4.001 um is outside"),
    (10.0, 1.0, 0.0499, 0.0, "VDS 0.0499 V is outside the table's 0.05 to 1.8 V"),
    (10.0, 1.0, 1.801, 0.0, "VDS 1.801 V is outside"),
    (10.0, 1.0, 0.9, -0.001, "VSB -0.001 V is outside the table's 0 to 1.2 V"),
    (10.0, 1.0, 0.9, 1.201, "VSB 1.201 V is outside"),
    (10.0, math.nan, 0.9, 0.0, "L nan um is outside"),
    (math.nan, 1.0, 0.9, 0.0, "gm/ID nan /V is outside"),
])
def test_lookup_outside_an_axis_fails(synthetic, gm_id, length, vds, vsb, axis):
    with pytest.raises(LutError, match=re.escape(axis)):
        synthetic.lookup(gm_id, length, vds, vsb)


@pytest.mark.parametrize("arguments, message", [
    (("ten", 1.0, 0.9, 0.0), "gm/ID 'ten' is not a number"),
    ((10.0, None, 0.9, 0.0), "L None is not a number"),
    ((10.0, 1.0, True, 0.0), "VDS True is not a number"),
    ((10.0, 1.0, 0.9, [0.2]), "VSB \\[0.2\\] is not a number"),
])
def test_lookup_of_a_non_number_fails(synthetic, arguments, message):
    with pytest.raises(LutError, match=message):
        synthetic.lookup(*arguments)


def test_lookup_takes_numeric_text(synthetic):
    assert synthetic.lookup("10", "1.0", "0.9", "0") == synthetic.lookup(10.0, 1.0, 0.9, 0.0)


def test_lookup_at_the_axis_edges_passes(synthetic):
    for length, vds, vsb in ((0.33, 0.05, 0.0), (4.0, 1.8, 1.2)):
        synthetic.lookup(10.0, length, vds, vsb)


def test_lookup_just_past_the_gm_id_range_fails(synthetic):
    branch = synthetic.branch(5, 0, 17)
    high, low = float(branch.gm_id[0]), float(branch.gm_id[-1])
    synthetic.lookup(high, 1.0, 0.9, 0.0)
    synthetic.lookup(low, 1.0, 0.9, 0.0)
    for beyond in (high * 1.001, low * 0.999):
        with pytest.raises(LutError, match=r"gm/ID .* /V is outside the table's .* to .* /V for nfet_01v8 at tt, 27 C"):
            synthetic.lookup(beyond, 1.0, 0.9, 0.0)


@pytest.mark.parametrize("narrow", [16, 17])
def test_lookup_range_is_what_both_neighbours_give(tmp_path, narrow):
    # halving gm below VGS 0.6 V at one VDS point ends its branch there, well short of the other's
    arrays = synthetic_arrays()
    arrays["gm"][5, 0, narrow, :30] *= 0.5
    write_synthetic(tmp_path, arrays=arrays)
    tables = table.load(tmp_path, *vars(JOB).values())
    top = float(tables.branch(5, 0, narrow).gm_id[0])
    other = float(tables.branch(5, 0, 33 - narrow).gm_id[0])
    assert top < other
    with pytest.raises(LutError, match="gm/ID"):
        tables.lookup((top + other) / 2, 1.0, 0.875, 0.0)
    tables.lookup(top * 0.99, 1.0, 0.875, 0.0)


@pytest.mark.parametrize("raised", [16, 17])
def test_lookup_floor_is_the_higher_of_both_neighbours(tmp_path, raised):
    arrays = synthetic_arrays()
    arrays["gm"][5, 0, raised] *= 1.5
    write_synthetic(tmp_path, arrays=arrays)
    tables = table.load(tmp_path, *vars(JOB).values())
    floor = float(tables.branch(5, 0, raised).gm_id[-1])
    other = float(tables.branch(5, 0, 33 - raised).gm_id[-1])
    assert floor > other
    with pytest.raises(LutError, match="gm/ID"):
        tables.lookup((floor + other) / 2, 1.0, 0.875, 0.0)
    tables.lookup(floor * 1.01, 1.0, 0.875, 0.0)


@pytest.mark.parametrize("hump_at, higher", [(10, "low"), (10, "high"), (20, "low"), (20, "high")])
def test_branch_stops_at_the_first_turn_from_the_top(tmp_path, hump_at, higher):
    # a dip in weak inversion: gm/ID falls, rises, then falls again towards the top of VGS
    arrays = synthetic_arrays()
    bump = 3.0 if higher == "high" else 0.3
    arrays["gm"][5, 0, 17, hump_at - 3:hump_at] *= np.array([1.0, 1.0 + bump, 0.2])
    write_synthetic(tmp_path, arrays=arrays)
    tables = table.load(tmp_path, *vars(JOB).values())
    branch = tables.branch(5, 0, 17)
    assert branch.vgs[0] == pytest.approx(grid.VGS[hump_at])
    assert np.all(np.diff(branch.gm_id) < 0)


def test_point_off_the_grid_fails(synthetic):
    with pytest.raises(LutError, match="vgs 0.81 is not a point"):
        synthetic.point(1.0, 0.81, 0.9, 0.2)


@pytest.mark.parametrize("line, fails", [
    ("Warning: Eta0 = -0.00264157 is negative.", False),
    ("Warning: Eta0 = -0.00264157 is negative. Clamped", True),
    ("Warning: Lpe0 = -1e-08 is less than -Leff.", True),
    ("Error: no such vector v(x)", True),
    ("Checking parameters for BSIM 4.5 model x5:nshort_model.29", False),
])
def test_log_lines_that_fail_a_run(line, fails):
    assert ngspice.problems(f"Circuit: * deck\n{line}\nDone\n") == ([line] if fails else [])


# one sweep deck's plots into arrays

def sweep_plots(polarity="n", lengths=2, drop=None, swap=False):
    sign = 1 if polarity == "n" else -1
    vgs = np.tile(sign * grid.VGS, len(grid.VDS))
    vds = np.repeat(sign * grid.VDS, len(grid.VGS))
    if swap:
        vgs, vds = vds, vgs
    plots = []
    for step, vsb in enumerate(grid.VSB):
        names, columns = ["v(g)", "v(d)", "v(b)"], [vgs, vds, np.full(len(vgs), -sign * vsb)]
        for instance in range(lengths):
            for quantity in grid.QUANTITIES:
                if (instance, quantity) == drop:
                    continue
                wrapped = {"id": "i({})", "vth": "v({})"}.get(quantity, "{}")
                names.append(wrapped.format(f"@m.x{instance}.msky130_fd_pr__nfet_01v8[{quantity}]"))
                columns.append(-(instance + 1) * (step + 1) * np.ones(len(vgs)))
        plots.append(ngspice.Plot("DC transfer characteristic", names, np.column_stack(columns)))
    return plots


def test_plots_fill_every_array():
    arrays = build.assemble(JOB, sweep_plots(), "test", lengths=(0.5, 1.0))
    assert arrays["id"].shape == (2, len(grid.VSB), len(grid.VDS), len(grid.VGS))
    assert arrays["id"][1, 3, 0, 0] == 2 * 4
    assert arrays["gm"][1, 3, 0, 0] == -2 * 4


@pytest.mark.parametrize("plots, message", [
    (lambda: sweep_plots(swap=True), "v\\(g\\) does not step through"),
    (lambda: sweep_plots(polarity="p"), "v\\(g\\) does not step through"),
    (lambda: sweep_plots(drop=(1, "gds")), "1 device vectors are missing"),
    (lambda: sweep_plots(lengths=3), "unexpected vector"),
    (lambda: sweep_plots()[:-1], "6 plots, expected one for each of the 7"),
])
def test_garbled_plots_fail(plots, message):
    with pytest.raises(LutError, match=message):
        build.assemble(JOB, plots(), "test", lengths=(0.5, 1.0))


# a fixed current density

def test_lookup_gives_threshold_body_effect_and_capacitances(synthetic):
    for point in (synthetic.lookup(10.0, 1.0, 0.9, 0.4), synthetic.at_current(4.0, 1.0, 0.9, 0.4)):
        assert point.vth == pytest.approx(0.34)
        assert point.gmb_gm == pytest.approx(0.2, rel=1e-4)
        assert point.cdd_per_w_ff_um == pytest.approx(0.3, rel=1e-6)
        assert point.cgs_per_w_ff_um == pytest.approx(0.6, rel=1e-6)


def test_at_current_follows_square_law(synthetic):
    # ID/W = 100 uA/um / L * Vov^2 * (1 + 0.1 VDS) well above the threshold
    point = synthetic.at_current(4.36, 1.0, 0.9, 0.0)
    assert point.vgs == pytest.approx(0.5, abs=0.005)
    assert point.gm_id == pytest.approx(10.0, rel=0.03)
    assert point.id_per_w_ua_um == pytest.approx(4.36, rel=1e-9)
    assert synthetic.at_current(4.36 / 0.7, 0.7, 0.9, 0.0).vgs == pytest.approx(0.5, abs=0.005)


def test_at_current_on_a_grid_point_is_that_point(synthetic):
    stored = synthetic.point(1.0, 0.8, 0.9, 0.2)
    point = synthetic.at_current(stored["id"] / grid.WIDTH_UM * 1e6, 1.0, 0.9, 0.2)
    assert point.vgs == 0.8
    assert point.gm_id == pytest.approx(stored["gm"] / stored["id"], rel=1e-9)
    assert point.gm_ro == pytest.approx(stored["gm"] / stored["gds"], rel=1e-9)


def test_at_current_round_trips_with_lookup(synthetic):
    for bias in ((1.0, 0.9, 0.2), (0.7, 0.63, 0.31)):
        looked = synthetic.lookup(12.0, *bias)
        found = synthetic.at_current(looked.id_per_w_ua_um, *bias)
        assert found.vgs == pytest.approx(looked.vgs, abs=1e-3)
        assert found.gm_id == pytest.approx(12.0, rel=0.005)


def test_at_current_just_past_the_density_range_fails(synthetic):
    curve = synthetic.rising(5, 0, 17)
    low, high = (float(curve.id[index]) / grid.WIDTH_UM * 1e6 for index in (0, -1))
    synthetic.at_current(low, 1.0, 0.9, 0.0)
    synthetic.at_current(high, 1.0, 0.9, 0.0)
    for beyond in (high * 1.001, low * 0.999):
        with pytest.raises(LutError, match=re.escape(f"current density {beyond:.9g} uA/um is outside the table's ")
                           + r"\S+ to \S+ uA/um for nfet_01v8 at tt, 27 C, L 1 um, VDS 0.9 V, VSB 0 V"):
            synthetic.at_current(beyond, 1.0, 0.9, 0.0)


@pytest.mark.parametrize("scaled", [16, 17])
@pytest.mark.parametrize("factor, end", [(0.5, "top"), (2.0, "bottom")])
def test_density_range_is_what_both_neighbours_give(tmp_path, scaled, factor, end):
    arrays = synthetic_arrays()
    arrays["id"][5, 0, scaled] *= factor
    write_synthetic(tmp_path, arrays=arrays)
    tables = table.load(tmp_path, *vars(JOB).values())
    index = -1 if end == "top" else 0
    edge, other = (float(tables.rising(5, 0, vds).id[index]) / grid.WIDTH_UM * 1e6 for vds in (scaled, 33 - scaled))
    with pytest.raises(LutError, match="current density"):
        tables.at_current((edge + other) / 2, 1.0, 0.875, 0.0)
    tables.at_current(edge * (0.99 if end == "top" else 1.01), 1.0, 0.875, 0.0)


def test_current_that_falls_with_vgs_ends_the_rising_curve(tmp_path):
    arrays = synthetic_arrays()
    arrays["id"][5, 0, 17, 20] = arrays["id"][5, 0, 17, 22]
    write_synthetic(tmp_path, arrays=arrays)
    tables = table.load(tmp_path, *vars(JOB).values())
    assert tables.rising(5, 0, 17).vgs[0] == pytest.approx(grid.VGS[21])
    with pytest.raises(LutError, match="current density"):
        tables.at_current(float(arrays["id"][5, 0, 17, 10]) / grid.WIDTH_UM * 1e6, 1.0, 0.9, 0.0)


def test_current_that_falls_at_the_top_of_vgs_fails(tmp_path):
    arrays = synthetic_arrays()
    arrays["id"][5, 0, 17, -2] = arrays["id"][5, 0, 17, -1]
    write_synthetic(tmp_path, arrays=arrays)
    with pytest.raises(LutError, match="id falls with VGS at the top of the sweep at "
                       "L index 5, VSB index 0, VDS index 17"):
        table.load(tmp_path, *vars(JOB).values()).at_current(4.0, 1.0, 0.9, 0.0)


@pytest.mark.parametrize("arguments, message", [
    (("four", 1.0, 0.9, 0.0), "current density 'four' is not a number"),
    ((4.0, None, 0.9, 0.0), "L None is not a number"),
    ((4.0, 1.0, True, 0.0), "VDS True is not a number"),
    ((4.0, 1.0, 0.9, [0.2]), "VSB \\[0.2\\] is not a number"),
    ((math.nan, 1.0, 0.9, 0.0), "current density nan uA/um is outside"),
    ((-4.0, 1.0, 0.9, 0.0), "current density -4 uA/um is outside"),
    ((4.0, 1.0, 1.801, 0.0), "VDS 1.801 V is outside"),
])
def test_at_current_of_a_bad_input_fails(synthetic, arguments, message):
    with pytest.raises(LutError, match=message):
        synthetic.at_current(*arguments)


def profile_table(folder, knots, arrays=None):
    """The synthetic table with gm/gds following `knots` (VDS, gm/gds) at every bias."""
    arrays = synthetic_arrays() if arrays is None else arrays
    gain = np.interp(grid.VDS, *zip(*knots))
    arrays["gds"] = arrays["gm"] / gain[None, None, :, None]
    write_synthetic(folder, arrays=arrays)
    return table.load(folder, *vars(JOB).values()), gain


def first_crossing(gain, floor):
    index = int(np.argmax(gain >= floor))
    low, high = grid.VDS[index - 1], grid.VDS[index]
    return low + (floor - gain[index - 1]) / (gain[index] - gain[index - 1]) * (high - low)


@pytest.mark.parametrize("peaks", [(60.0, 45.0), (45.0, 60.0)])
@pytest.mark.parametrize("floor", [40.0, 50.0])
def test_min_vds_is_the_first_crossing_from_below(tmp_path, peaks, floor):
    # gm/gds rises through the floor, dips below it and rises again
    knots = [(0.05, 10.0), (0.5, peaks[0]), (0.8, 30.0), (1.2, peaks[1]), (1.8, 35.0)]
    tables, gain = profile_table(tmp_path, knots)
    expected = first_crossing(gain, floor)
    assert tables.min_vds(4.0, 1.0, 0.0, floor) == pytest.approx(expected, rel=1e-6)
    assert (expected < 0.5) == (floor < peaks[0])


@pytest.mark.parametrize("peaks, best_vds", [((60.0, 45.0), 0.5), ((45.0, 60.0), 1.2)])
def test_min_vds_just_past_the_best_gain_fails(tmp_path, peaks, best_vds):
    knots = [(0.05, 10.0), (0.5, peaks[0]), (0.8, 30.0), (1.2, peaks[1]), (1.8, 35.0)]
    tables, _ = profile_table(tmp_path, knots)
    assert tables.min_vds(4.0, 1.0, 0.0, 59.99) == pytest.approx(best_vds, abs=1e-3)
    with pytest.raises(LutError, match=re.escape(
            "gm/gds floor 60.06 is never reached for nfet_01v8 at tt, 27 C, 4 uA/um, L 1 um, VSB 0 V "
            f"between VDS 0.05 and 1.8 V, the best is 60 at VDS {best_vds:g} V")):
        tables.min_vds(4.0, 1.0, 0.0, 60.06)


def test_min_vds_counts_an_unreachable_density_as_below_the_floor(tmp_path):
    # a thousandth of the current below VDS 0.3 V puts 4 uA/um out of reach there
    arrays = synthetic_arrays()
    arrays["id"][:, :, :5] *= 1e-3
    tables, _ = profile_table(tmp_path, [(0.05, 50.0), (1.8, 80.0)], arrays)
    assert tables.min_vds(4.0, 1.0, 0.0, 40.0) == pytest.approx(0.3)
    assert tables.min_vds(0.004, 1.0, 0.0, 40.0) == pytest.approx(0.05)
    with pytest.raises(LutError, match="current density is out of reach at every VDS"):
        tables.min_vds(1e6, 1.0, 0.0, 40.0)


@pytest.mark.parametrize("arguments, message", [
    (("four", 1.0, 0.0, 40.0), "current density 'four' is not a number"),
    ((4.0, "long", 0.0, 40.0), "L 'long' is not a number"),
    ((4.0, 1.0, None, 40.0), "VSB None is not a number"),
    ((4.0, 1.0, 0.0, "forty"), "gm/gds floor 'forty' is not a number"),
    ((4.0, 1.0, 0.0, 0.0), "gm/gds floor 0 is not a positive number"),
    ((4.0, 1.0, 0.0, math.nan), "gm/gds floor nan is not a positive number"),
    ((4.0, 4.001, 0.0, 40.0), "L 4.001 um is outside"),
    ((math.nan, 1.0, 0.0, 40.0), "floor 40 is never reached .* nan uA/um"),
])
def test_min_vds_of_a_bad_input_fails(synthetic, arguments, message):
    with pytest.raises(LutError, match=message):
        synthetic.min_vds(*arguments)


# found by probing the first version

def test_job_named_by_an_equal_number_is_that_job():
    assert grid.job("nfet_01v8", "tt", 27.0).name == "nfet_01v8_tt_27"
    assert grid.jobs(["nfet_01v8"], ["tt", "tt"], [27, 27.0]) == [JOB]


@pytest.mark.parametrize("arguments, message", [
    ((["x"], "tt", 27), "device \\['x'\\] is not one"),
    (("nfet_01v8", "tt", "27"), "temperature '27' is not one"),
    (("nfet_01v8", "tt", True), "temperature True is not one"),
])
def test_job_of_the_wrong_type_is_refused(arguments, message):
    with pytest.raises(LutError, match=message):
        grid.job(*arguments)


def test_deck_that_cannot_be_written_removes_the_old_table(tmp_path, monkeypatch):
    stale = build.table_path(tmp_path, JOB)
    stale.write_bytes(b"an older table")
    monkeypatch.delenv("PDK_ROOT")
    name, error = build.sweep_tasks([JOB], tmp_path)[0][0](JOB, str(tmp_path))
    assert (name, "PDK_ROOT" in error) == (JOB.name, True)
    assert not stale.exists()


@pytest.mark.parametrize("arguments, message", [
    ((10 ** 400, 1.0, 0.9, 0.0), "gm/ID 1000.* is not a number"),
    ((np.True_, 1.0, 0.9, 0.0), "gm/ID np.True_ is not a number"),
])
def test_lookup_of_an_odd_number_fails(synthetic, arguments, message):
    with pytest.raises(LutError, match=message):
        synthetic.lookup(*arguments)


@pytest.mark.parametrize("indices", [(12, 0, 0), (-1, 0, 0), (0, 7, 0), (0, 0, 36), (0.0, 0, 0)])
def test_branch_off_the_grid_fails(synthetic, indices):
    with pytest.raises(LutError, match="is not a point of the table's"):
        synthetic.branch(*indices)


def test_point_takes_numbers_only(synthetic):
    assert synthetic.point(1.0, 0.8, 0.9, "0.2") == synthetic.point(1.0, 0.8, 0.9, 0.2)
    with pytest.raises(LutError, match="vsb None is not a number"):
        synthetic.point(1.0, 0.8, 0.9, None)


def test_grid_value_with_float_noise_is_the_grid_point(synthetic):
    exact = synthetic.lookup(3.0, 1.0, 0.15, 0.6)
    assert synthetic.lookup(3.0, 1.0 + 1e-15, 0.1 + 0.05, 0.2 * 3) == exact


# gm/ID for lookup, current density for at_current
@pytest.mark.parametrize("method, request_value, unit", [("lookup", 1000.0, "/V"), ("at_current", 1e6, "uA/um")])
def test_quoted_range_is_inside_the_table(synthetic, method, request_value, unit):
    ask = getattr(synthetic, method)
    with pytest.raises(LutError) as refused:
        ask(request_value, 0.7, 0.63, 0.31)
    low, high = re.search(rf"outside the table's (\S+) to (\S+) {re.escape(unit)}", str(refused.value)).groups()
    ask(float(low), 0.7, 0.63, 0.31)
    ask(float(high), 0.7, 0.63, 0.31)


def test_refused_axis_value_is_quoted_in_full(synthetic):
    with pytest.raises(LutError, match=re.escape("VDS 1.8000001 V is outside")):
        synthetic.lookup(10.0, 1.0, 1.8000001, 0.2)


@pytest.mark.parametrize("depth, bridged", [(0.01, True), (0.03, False)])
def test_shallow_gm_id_dip_is_bridged_and_a_deep_one_ends_the_branch(tmp_path, depth, bridged):
    # gm/ID held flat below VGS 0.8 V, with one point dipping by `depth` at 0.78 V
    arrays = synthetic_arrays()
    ratio = arrays["gm"][5, 0, 17] / arrays["id"][5, 0, 17]
    flat = ratio[40]
    arrays["gm"][5, 0, 17, 30:40] = arrays["id"][5, 0, 17, 30:40] * flat * np.linspace(1.1, 1.01, 10)
    arrays["gm"][5, 0, 17, 39] = arrays["id"][5, 0, 17, 39] * flat * (1 - depth)
    write_synthetic(tmp_path, arrays=arrays)
    branch = table.load(tmp_path, *vars(JOB).values()).branch(5, 0, 17)
    assert (branch.vgs[0] < 0.78) == bridged
    assert grid.VGS[39] not in branch.vgs
    assert np.all(np.diff(branch.gm_id) < 0)

import math
import re
import tomllib

import pytest

from arcgm import cli, headroom, optimize, size, spec as spec_file, telescopic
from arcgm.devices import Kit
from conftest import CASES, ROOT, SIZING, SPEC
from test_lut_tables import LIBRARY, simulate

SPECS = CASES / "sizing" / "spec"
LIMITS = ROOT / "signoff" / "telescopic_ota.limits.toml"

# spec target: (limits row, bound)
ROWS = {
    "gbw_mhz": ("gbw", "min"), "slew_rate_vus": ("slew_rate", "min"), "dc_gain_db": ("dc_gain", "min"),
    "phase_margin_deg": ("phase_margin", "min"), "supply_current_ua": ("supply_current", "max"),
    "offset_sigma_mv": ("offset_sigma", "max"), "area_um2": ("area", "max"), "swing_vpp": ("swing", "min"),
    "input_noise_nv": ("input_noise", "max"),
}


@pytest.fixture(scope="module")
def kit(lut_folder):
    return Kit(lut_folder)


@pytest.fixture(scope="module")
def committed(kit):
    """The spec with the optimiser's choices that the committed sizing file records, sized again."""
    written = tomllib.loads(SIZING.read_text())
    point = optimize.read_point(written["optimizer"]["choices"])
    spec = optimize.variant(spec_file.load(SPEC), point)
    return spec, size.run(spec, kit)


def test_no_spec_figure_is_looser_than_the_locked_limits():
    spec = spec_file.load(SPEC)
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    for target, (row, bound) in ROWS.items():
        value, limit = spec.targets[target], rows[row][bound]
        assert (value >= limit) if bound == "min" else (value <= limit), f"{target} {value} is looser than {row} {limit}"
    for corner in limits["corner"]:
        assert spec.corners[corner["name"]] == (corner["process"], corner["temp"])
        assert spec.vdd == corner["vdd"]
    assert spec.temperature == (-40, 125)
    assert math.isclose(spec.cl_f, 0.5e-12)


@pytest.mark.parametrize("target, bound", [("gbw_mhz", "min"), ("supply_current_ua", "max")])
def test_the_limit_comparison_catches_a_figure_just_looser(target, bound):
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limit = limits[ROWS[target][0]][bound]
    looser = limit * (0.999 if bound == "min" else 1.001)
    assert not ((looser >= limit) if bound == "min" else (looser <= limit))


def test_documented_example(kit):
    """Telescopic Cascode, section Quick design example."""
    spec = spec_file.load(SPECS / "documented_example.toml")
    flow = telescopic.currents(spec, telescopic.first_load(spec))
    assert math.isclose(flow.c_total_f, 0.5e-12)
    assert flow.tail_min_a == pytest.approx(50e-6, rel=1e-9)
    assert flow.tail_a >= flow.tail_min_a
    assert flow.side_a == pytest.approx(35e-6, rel=1e-9)
    assert flow.gm1_s == pytest.approx(0.471e-3, rel=0.02), f"gm1 {flow.gm1_s * 1e3:.4f} mS, the example gives 0.471 mS"
    assert flow.gm_id1 == pytest.approx(13.5, rel=0.05)
    assert telescopic.input_gm_id(spec) == pytest.approx(flow.gm_id1, rel=1e-9)


def test_documented_example_runs_the_whole_flow(kit):
    result = size.run(spec_file.load(SPECS / "documented_example.toml"), kit)
    assert result.verdict.fits
    assert result.sized.currents.gm1_s == pytest.approx(0.471e-3, rel=0.02)


def test_documented_example_through_the_command_writes_nothing_and_says_why(tmp_path, capsys, lut_folder):
    code, out = _size(tmp_path, "--spec", str(SPECS / "documented_example.toml"), "--tables", str(lut_folder))
    assert code == 1 and not out.exists()
    printed = capsys.readouterr()
    assert "verdict: fits" in printed.out

    flow = printed_flow(printed.out)
    assert flow["c_total_ff"] == pytest.approx(500.0, abs=0.05)
    assert flow["tail_ua"] == pytest.approx(70.0, abs=0.005)
    assert flow["side_ua"] == pytest.approx(35.0, abs=0.005)
    assert flow["gm1_ms"] == pytest.approx(0.471, rel=0.02)
    assert flow["gm_id1"] == pytest.approx(13.5, rel=0.05)

    # The command checks the saturation margins before the targets, so this heading means there was no shortfall.
    heading = "arcgm size: the predictions miss binding targets:\n"
    assert printed.err.startswith(heading), printed.err
    assert "fails its checks" not in printed.err
    misses = [line.strip().split(":")[0] for line in printed.err[len(heading):].splitlines()]
    assert sorted(misses) == ["area_um2 at fast_cold", "area_um2 at slow_hot", "area_um2 at typical",
                              "gbw_mhz at slow_hot"]
    _, figures = printed_figures(printed.out)
    typical, slow_hot, _ = figures["gbw_mhz"][0]
    assert typical >= 150 > slow_hot


def test_committed_sizing_is_what_the_optimiser_writes_for_its_choices(committed):
    spec, result = committed
    written = SIZING.read_text()
    assert size.text(spec, result, "designs/telescopic_ota/spec.toml", "arcgm optimize") == \
        written[:written.index("[optimizer]\n")].rstrip() + "\n"


def test_predictions_and_margins_cover_the_corners(committed):
    spec, result = committed
    assert set(result.predictions) == {"typical", "slow_hot", "fast_cold"}
    assert set(result.margins) == set(spec.corners) == set(result.gains)
    for corner, margins in result.margins.items():
        assert set(margins) >= {"m1", "m2", "m3", "m4", "m5"}
    typical = result.predictions["typical"]
    assert typical["gm1_ms"] >= result.sized.currents.gm1_s * 1e3
    assert typical["gbw_mhz"] == pytest.approx(typical["gm1_ms"] * 1e-3 / (2 * math.pi * typical["c_total_ff"] * 1e-15) / 1e6)


def test_load_sum_is_printed(committed):
    _, result = committed
    load = result.sized.load
    assert load.total_ff == pytest.approx(load.cl_ff + load.cmfb_ff + load.devices_ff + load.layout_ff)
    assert size.load_sum(result).startswith(f"C_total {result.sized.currents.c_total_f * 1e15:.1f} fF = CL 500.0")


def _side_deck(spec, result, corner_name, point):
    process, temperature = spec.corners[corner_name]
    part = result.sized.parts["m1"]
    amps = telescopic.branch_currents(result.sized.mirror)
    fingers = "\n".join(f"xm{index} d g s 0 sky130_fd_pr__{part.model} w=3 l={part.length_um:g} nf=1"
                        for index in range(part.fingers))
    prints = "\n".join(f"print @m.xm{index}.msky130_fd_pr__{part.model}[gm] @m.xm{index}.msky130_fd_pr__{part.model}[gds]"
                       for index in range(part.fingers))
    text = (CASES / "sizing" / "ngspice" / "input_side.spice").read_text()
    return text.format(library=LIBRARY, corner=process, temperature=temperature, vicm=spec.choices["vicm"],
                       drain=point.nodes["x"], current=f"{amps['m1'] * 1e-6:.6e}", fingers=fingers, prints=prints)


def test_vgs1_and_gm_ro_at_slow_cold_against_a_direct_op(committed, kit, tmp_path):
    spec, result = committed
    from arcgm import predict
    point = predict.solve(spec, kit, result.sized, "slow_cold", result.verdict.design)
    values = simulate(_side_deck(spec, result, "slow_cold", point), tmp_path)
    simulated_vgs = spec.choices["vicm"] - values["v(s)"]
    assert point.points["m1"].vgs == pytest.approx(simulated_vgs, abs=0.010)

    gm = sum(value for key, value in values.items() if key.endswith("[gm]"))
    gds = sum(value for key, value in values.items() if key.endswith("[gds]"))
    assert point.points["m1"].gm_ro == pytest.approx(gm / gds, rel=0.10)


# bad input stops with an error naming the field, and writes nothing

@pytest.mark.parametrize("change, words", [
    (lambda t: t["targets"].pop("gbw_mhz"), ["targets.gbw_mhz is missing"]),
    (lambda t: t["choices"].update(vicm=2.0), ["choices.vicm", "supply.vdd"]),
    (lambda t: t["choices"]["m2"].update(gm_id=25.5), ["choices.m2.gm_id = 25.5", "outside"]),
    (lambda t: t["choices"]["m3"].update(l=1.1), ["choices.m3.l = 1.1", "not a table length"]),
    (lambda t: t["choices"].update(input_flavour="nokit_nfet"), ["choices.input_flavour", "nokit_nfet"]),
    (lambda t: t["corners"].update(slow_hot=["nokit", 125]), ["corners.slow_hot", "nokit"]),
    (lambda t: t["load"].update(cl_pf="0.5"), ["load.cl_pf", "not a number"]),
    (lambda t: t["load"].update(parasitics=1), ["load.parasitics"]),
])
def test_bad_field_is_named(spec_tables, change, words):
    change(spec_tables)
    with pytest.raises(spec_file.SpecError) as error:
        spec_file.parse(spec_tables)
    for word in words:
        assert word in str(error.value)


def _size(tmp_path, *arguments):
    out = tmp_path / "sizing.toml"
    code = cli.main(["size", "--out", str(out), *arguments])
    return code, out


@pytest.mark.parametrize("content, words", [
    (None, "not found"),
    ("[supply\nvdd = 1.8\n", "not valid TOML"),
    (b"\xff\xfe", "not UTF-8"),
])
def test_missing_or_garbled_spec_writes_nothing(tmp_path, capsys, content, words):
    path = tmp_path / "spec.toml"
    if isinstance(content, str):
        path.write_text(content)
    elif content is not None:
        path.write_bytes(content)
    code, out = _size(tmp_path, "--spec", str(path))
    assert code == 1 and not out.exists()
    assert words in capsys.readouterr().err


def test_missing_tables_name_make_lut(tmp_path, capsys):
    code, out = _size(tmp_path, "--tables", str(tmp_path / "nowhere"))
    assert code == 1 and not out.exists()
    assert "make lut" in capsys.readouterr().err


def test_a_spec_that_does_not_fit_prints_the_verdict_and_writes_nothing(tmp_path, capsys, lut_folder):
    code, out = _size(tmp_path, "--spec", str(SPECS / "tied_common_modes.toml"), "--tables", str(lut_folder))
    assert code == 1 and not out.exists()
    printed = capsys.readouterr().out
    assert "verdict: does_not_fit" in printed and "folded cascode" in printed


# a refused sizing prints the figures it computed before the refusal

FLOW = re.compile(r"I_T ([\d.]+) uA .*, gm1 ([\d.]+) mS, gm/ID1 ([\d.]+) /V at ([\d.]+) uA a side")


def printed_flow(printed):
    """C_total in fF, I_T and the current a side in uA, gm1 in mS and gm/ID1 in 1/V, as arcgm size prints them."""
    total, flow = re.search(r"^C_total ([\d.]+) fF = ", printed, re.M), FLOW.search(printed)
    assert total and flow, f"no C_total or I_T line in:\n{printed}"
    tail, gm1, gm_id, side = map(float, flow.groups())
    return {"c_total_ff": float(total[1]), "tail_ua": tail, "gm1_ms": gm1, "gm_id1": gm_id, "side_ua": side}


def printed_figures(printed):
    """(corners, {figure: (values at the corners, target)}) from the figure table that arcgm size prints."""
    lines = printed.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("figure ")), None)
    assert start is not None, f"no figure table in:\n{printed}"
    heading = lines[start].split()
    assert heading[-1] == "target", f"the figure table has no target column: {lines[start]}"
    corners, found = heading[1:-1], {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) < 1 + len(corners):
            break
        try:
            values = [float(word) for word in words[1:1 + len(corners)]]
        except ValueError:
            break
        found[words[0]] = (values, " ".join(words[1 + len(corners):]))
    return corners, found


def test_a_refused_sizing_prints_its_figures_against_the_targets(tmp_path, capsys, lut_folder, kit):
    code, out = _size(tmp_path, "--spec", str(SPEC), "--tables", str(lut_folder))
    assert code == 1 and not out.exists()
    printed = capsys.readouterr()
    assert "the predictions miss binding targets" in printed.err

    result = size.run(spec_file.load(SPEC), kit)
    currents, flow = result.sized.currents, printed_flow(printed.out)
    assert flow["c_total_ff"] == pytest.approx(currents.c_total_f * 1e15, abs=0.05)
    assert flow["tail_ua"] == pytest.approx(currents.tail_a * 1e6, abs=0.005)
    assert flow["gm1_ms"] == pytest.approx(currents.gm1_s * 1e3, abs=5e-5)
    assert flow["side_ua"] == pytest.approx(flow["tail_ua"] / 2, abs=0.01)
    assert flow["gm_id1"] == pytest.approx(flow["gm1_ms"] * 1e3 / flow["side_ua"], abs=0.01)

    corners, figures = printed_figures(printed.out)
    assert corners == ["typical", "slow_hot", "fast_cold"]
    assert set(figures) >= set(size.TARGETS)
    for name in size.TARGETS:
        expected = [result.predictions[corner][name] for corner in corners]
        assert figures[name][0] == pytest.approx(expected, rel=1e-3), name
    assert figures["supply_current_ua"][1] == "max 100"
    assert figures["area_um2"][1] == "max 3000"
    assert figures["gbw_mhz"][1] == "min 100"
    assert figures["swing_vpp"][1] == "min 1 (stretch)"
    assert figures["gm1_ms"][1] == ""


def test_a_saturation_shortfall_prints_the_figures_before_the_refusal(tmp_path, capsys, lut_folder, monkeypatch):
    short = "m2 at fast_hot: VDS 1 mV short of the VDS that keeps its gm/gds floor"
    monkeypatch.setattr(size.Result, "shortfalls", lambda result, spec: [short])
    code, out = _size(tmp_path, "--spec", str(SPEC), "--tables", str(lut_folder))
    assert code == 1 and not out.exists()
    printed = capsys.readouterr()
    assert f"the sized stack fails its checks at the corners:\n  {short}" in printed.err
    assert printed_flow(printed.out)["tail_ua"] > 0
    corners, figures = printed_figures(printed.out)
    assert figures["dc_gain_db"][1] == "min 60" and len(figures["dc_gain_db"][0]) == len(corners) == 3


def test_shortfalls_name_each_device_below_its_floor_in_either_order(committed):
    spec, result = committed
    for margins in ({"m1": 0.01, "m2": -0.001}, {"m2": -0.001, "m1": 0.01}):
        changed = size.Result(result.verdict, result.sized, result.layout, result.predictions,
                              {"fast_hot": margins}, {"fast_hot": 70.0})
        assert changed.shortfalls(spec) == ["m2 at fast_hot: VDS 1 mV short of the VDS that keeps its gm/gds floor"]


def test_gain_just_under_the_target_is_a_shortfall(committed):
    spec, result = committed
    changed = size.Result(result.verdict, result.sized, result.layout, result.predictions,
                          {"typical": {"m1": 0.1}}, {"typical": 59.99, "slow_hot": 60.0})
    assert changed.shortfalls(spec) == ["gain at typical: 59.99 dB against 60 dB"]


def test_committed_sizing_has_no_shortfall(committed):
    spec, result = committed
    assert result.shortfalls(spec) == []


# CMFB capacitors: Cs at two units a side binds, at 3 * 4.7e-3 um / (side + 0.15 um) <= 0.8 percent

@pytest.mark.parametrize("unit, fits", [(1.63, True), (1.60, False)])
def test_cmfb_mismatch_just_either_side_of_the_tolerance(unit, fits):
    import dataclasses

    from arcgm.sizing import unit_capacitance_ff

    spec = spec_file.load(SPEC)
    unit_ff = unit_capacitance_ff(round(unit * 1000))
    spec = dataclasses.replace(spec, capacitors={"unit": unit, "cc": 4 * unit_ff, "cs": 2 * unit_ff})
    assert telescopic.cmfb_mismatch(spec)["cs"] == pytest.approx(3 * 4.7e-3 / (unit + 0.15))
    if fits:
        telescopic.check_cmfb(spec)
    else:
        with pytest.raises(telescopic.SizingStepError, match="capacitors: three sigma of cs's mismatch"):
            telescopic.check_cmfb(spec)


def test_cmfb_mismatch_of_the_committed_array_matches_the_capacitor_doc():
    # doc/cmfb_caps.rst: 0.133 percent sigma for Cc at four units a side of 2.35 um
    found = telescopic.cmfb_mismatch(spec_file.load(SPEC))
    assert found["cc"] / 3 == pytest.approx(0.00133, rel=0.01)


def _with_predictions(result, predictions):
    return size.Result(result.verdict, result.sized, result.layout, predictions, result.margins, result.gains)


def test_a_binding_figure_just_past_its_target_is_a_miss_in_either_order(committed):
    spec, result = committed
    typical = dict(result.predictions["typical"])
    short = dict(typical, gbw_mhz=99.99)
    for predictions in ({"typical": typical, "slow_hot": short}, {"slow_hot": short, "typical": typical}):
        binding = [miss for miss in _with_predictions(result, predictions).misses(spec) if miss[0]]
        assert binding == [(True, "gbw_mhz at slow_hot: 99.99 against the target's 100")]


def test_a_maximum_just_over_is_a_miss_and_a_stretch_figure_does_not_bind(committed):
    spec, result = committed
    figures = dict(result.predictions["typical"], supply_current_ua=100.01, swing_vpp=0.99)
    misses = _with_predictions(result, {"typical": figures}).misses(spec)
    assert (True, "supply_current_ua at typical: 100.01 against the target's 100") in misses
    assert (False, "swing_vpp at typical: 0.99 against the target's 1") in misses


def test_the_committed_predictions_miss_only_stretch_targets(committed):
    spec, result = committed
    assert all(not binding for binding, _ in result.misses(spec))

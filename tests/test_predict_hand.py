"""The figures of arcgm size against their formulas written out again here, on Points built from a real one."""

import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from arcgm import headroom, predict, spec as spec_file, telescopic
from arcgm.devices import Kit

BOLTZMANN = 1.380649e-23
SIDE_UA = 30.0
AMPS = dict.fromkeys(("m1", "m2", "m3", "m4"), SIDE_UA)
WIDTHS = {"m1": ("nfet_01v8_lvt", 1.0, 12), "m2": ("nfet_01v8", 0.5, 16), "m3": ("pfet_01v8", 0.5, 16),
          "m4": ("pfet_01v8", 1.0, 24)}


@pytest.fixture(scope="module")
def real(lut_folder):
    return Kit(lut_folder).table("nfet_01v8_lvt", ("tt", 27)).lookup(12, 1.0, 0.6, 0.2)


@pytest.fixture(scope="module")
def points(real):
    """gm 600, 600, 300 and 240 uS at 30 uA; unequal gm/gds and body factors, so a swap shows."""
    return {
        "m1": replace(real, gm_id=20, gm_ro=50, gmb_gm=0.15, cgg_per_w_ff_um=5.0, cdd_per_w_ff_um=0.3),
        "m2": replace(real, gm_id=20, gm_ro=40, gmb_gm=0.2, cgs_per_w_ff_um=2.0, cdd_per_w_ff_um=0.4),
        "m3": replace(real, gm_id=10, gm_ro=30, gmb_gm=0.25, cgs_per_w_ff_um=3.0, cdd_per_w_ff_um=0.6),
        "m4": replace(real, gm_id=8, gm_ro=20, gmb_gm=0.0, cdd_per_w_ff_um=0.5),
    }


def _op(points, nodes=None, least=None, corner="typical", amps=None, noise=None):
    return predict.OperatingPoint(corner, nodes or {}, {}, points, least or {}, {}, amps,
                                  noise or {"m1": 1.0, "m4": 1.0})


def _sized(**extra):
    parts = {name: telescopic.Part(*values) for name, values in WIDTHS.items()}
    return SimpleNamespace(parts=parts, **extra)


def test_gain_is_gm1_times_the_two_cascode_resistances_in_parallel(points):
    ro1, ro2, ro3, ro4 = 50 / 600e-6, 40 / 600e-6, 30 / 300e-6, 20 / 240e-6
    lower = ro1 + ro2 + 600e-6 * 1.2 * ro2 * ro1            # 4.15 Mohm
    upper = ro3 + ro4 + 300e-6 * 1.25 * ro3 * ro4           # 3.308 Mohm
    hand = 20 * math.log10(600e-6 * lower * upper / (lower + upper))
    assert hand == pytest.approx(60.863, abs=1e-3)
    assert predict.gain_db(_op(points), AMPS) == pytest.approx(hand, rel=1e-9)


def test_phase_margin_from_the_loop_crossing_and_the_pole_at_x(points):
    layout = {"x": 10.0, "y": 15.0}
    loop = 600e-6 / (2 * math.pi * (600 + 36 * 5.0) * 1e-15)                     # 122.4 MHz
    pole_x = 600e-6 * 1.2 / (2 * math.pi * (48 * 2.0 + 36 * 0.3 + 10) * 1e-15)   # 981.1 MHz
    hand = 90 - math.degrees(math.atan(loop / pole_x))
    assert hand == pytest.approx(82.887, abs=1e-3)
    margin, found_x = predict.phase_margin_deg(_sized(), _op(points), AMPS, 600.0 + 36 * 5.0, layout)
    assert (margin, found_x) == pytest.approx((hand, pole_x), rel=1e-9)


@pytest.mark.parametrize("celsius", [27, 125])
@pytest.mark.parametrize("factors", [{"m1": 1.2, "m4": 2.0}, {"m1": 2.0, "m4": 1.2}])
def test_noise_is_8_k_t_over_gm1_squared_with_each_device_factor(points, celsius, factors):
    hand = math.sqrt(8 * BOLTZMANN * (celsius + 273.15) * (factors["m1"] * 600e-6 + factors["m4"] * 240e-6)
                     / 600e-6 ** 2) * 1e9
    expected = {(27, 1.2): 10.512, (125, 1.2): 12.107, (27, 2.0): 11.706, (125, 2.0): 13.482}[celsius, factors["m1"]]
    assert hand == pytest.approx(expected, abs=0.01)
    op = predict.OperatingPoint("typical", {}, {}, points, {}, {}, AMPS, factors)
    assert predict.noise_nv(op, AMPS, celsius) == pytest.approx(hand, rel=1e-9)


def test_offset_is_the_pair_and_the_referred_load_in_quadrature(points):
    pelgrom = {"nfet_01v8_lvt": {"avt_mv_um": 7.29}, "pfet_01v8": {"avt_mv_um": 8.79}}
    pair = 7.29 / math.sqrt(36 * 1.0)                      # 1.215 mV, one side's W L
    load = 240 / 600 * 8.79 / math.sqrt(72 * 1.0)          # 0.414 mV
    hand = math.sqrt(pair ** 2 + load ** 2)
    assert hand == pytest.approx(1.2837, abs=1e-4)
    assert predict.offset_sigma_mv(_sized(), _op(points), pelgrom, AMPS) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("vocm, nearer", [(0.9, "above"), (0.85, "below")])
def test_swing_is_four_times_the_nearer_end(spec_tables, points, vocm, nearer):
    spec_tables["choices"]["vocm"] = vocm
    spec = spec_file.parse(spec_tables)
    op = _op(points, nodes={"x": 0.4, "y": 1.4}, least={"m2": 0.15, "m3": 0.2})
    # lowest output 0.55 V, highest 1.2 V
    hand = 4 * (1.2 - vocm) if nearer == "above" else 4 * (vocm - 0.55)
    assert hand == pytest.approx(1.2)
    assert predict.swing_vpp(spec, op) == pytest.approx(hand, rel=1e-9)


def test_figures_gbw_over_the_output_and_slew_over_it_with_the_input_gate_by_hand(spec_tables, points):
    spec = spec_file.parse(spec_tables)
    sized = _sized(mirror=telescopic.Mirror(3.75, 8, 1))
    amps = {**AMPS, "m5": 63.0, "reference": 3.0, "casp_sink": 3.5, "casn_sink": 3.25, "bref_sink": 4.0}
    op = _op(points, nodes={"x": 0.4, "y": 1.4}, least={"m2": 0.15, "m3": 0.2}, amps=amps)
    pelgrom = {"nfet_01v8_lvt": {"avt_mv_um": 7.29}, "pfet_01v8": {"avt_mv_um": 8.79}}
    found = predict.figures(spec, sized, op, pelgrom, {"out": 20.0, "x": 10.0, "y": 15.0}, 1000.0)
    c_out = 500 + 50 + 25 + 48 * 0.4 + 48 * 0.6 + 20                        # 643 fF
    c_slew = c_out + 36 * 5.0                                               # 823 fF with the other gate
    assert found["c_total_ff"] == pytest.approx(c_out, rel=1e-9)
    assert found["c_slew_ff"] == pytest.approx(c_slew, rel=1e-9)
    assert found["gbw_mhz"] == pytest.approx(600e-6 / (2 * math.pi * c_out * 1e-15) / 1e6, rel=1e-9)   # 148.5
    assert found["slew_rate_vus"] == pytest.approx(60e-6 / (c_slew * 1e-15) / 1e6, rel=1e-9)           # 72.9
    # the tail, the reference and the three sinks, not the finger ratio
    assert found["supply_current_ua"] == pytest.approx(63.0 + 3.0 + 3.5 + 3.25 + 4.0, rel=1e-12)


# bias currents

def test_branch_currents_add_up_to_the_tail_and_the_supply():
    mirror = telescopic.Mirror(3.5, 6, 2)
    amps = telescopic.branch_currents(mirror)
    assert mirror.tail_fingers == 2 * 6 * 2 + 1
    assert amps["m1"] == amps["m4"] == pytest.approx(3.5 * 6 * 2)                      # 42 uA a side
    # the tail carries both sides and the vcasn replica, which its source feeds
    assert amps["m5"] == pytest.approx(2 * amps["m1"] + amps["casn_diode"])
    assert amps["casn_source"] == amps["casn_diode"] == amps["casn_mirror"] == amps["casn_sink"] == 3.5
    assert amps["casp_diode"] == amps["casp_sink"]
    assert amps["bref_load"] == amps["bref_cascode"] == amps["bref_sink"] == pytest.approx(7.0)
    supply = amps["m5"] + amps["reference"] + amps["casp_diode"] + amps["casn_mirror"] + amps["bref_load"]
    assert supply == pytest.approx(105.0)
    assert telescopic.supply_current_ua(mirror) == pytest.approx(supply, rel=1e-12)
    assert predict.supply_current_ua(amps) == pytest.approx(supply, rel=1e-12)


# gain floors

@pytest.mark.parametrize("gm_id1, gm_id4, floor_p", [(20, 10, math.sqrt(1000)), (10, 20, math.sqrt(4000))])
def test_gain_floors_are_root_2a_and_scaled_by_the_load_in_either_order(spec_tables, gm_id1, gm_id4, floor_p):
    spec = spec_file.parse(spec_tables)
    floor_n, found_p = headroom.gain_floors(spec, gm_id1, gm_id4)
    assert floor_n == pytest.approx(math.sqrt(2 * 1000), rel=1e-12)
    assert found_p == pytest.approx(floor_p, rel=1e-12)
    # each half alone carries twice the target
    assert gm_id1 / gm_id4 * found_p ** 2 == pytest.approx(2000, rel=1e-12)


@pytest.mark.parametrize("scale, holds", [(1.0, True), (0.97, False)])
def test_devices_just_under_their_floors_miss_the_gain_target(spec_tables, real, scale, holds):
    spec = spec_file.parse(spec_tables)
    floor_n, floor_p = headroom.gain_floors(spec, 20, 10)
    at = {"m1": (20, floor_n), "m2": (20, floor_n), "m3": (10, floor_p), "m4": (10, floor_p)}
    points = {name: replace(real, gm_id=gm_id, gm_ro=floor * scale, gmb_gm=0.0) for name, (gm_id, floor) in at.items()}
    # at the floors the ro1 + ro2 terms leave 0.46 dB over 60 dB, and 3 percent under them 59.94 dB
    assert (predict.gain_db(_op(points), AMPS) >= spec.targets["dc_gain_db"]) == holds


# the classic terms

class _Kit:
    """Hands out the Point of each role by the density that the budget asks at."""

    def __init__(self, points):
        self.points = points

    def at(self, model, corner, density, length, vds, vsb):
        return SimpleNamespace(point=self.points[density])


@pytest.mark.parametrize("vicm, holds", [(0.801, True), (0.799, False)])
def test_classic_terms_by_hand(spec_tables, real, vicm, holds):
    spec_tables["choices"]["vicm"] = vicm
    spec = spec_file.parse(spec_tables)
    gm_id = {"m1": 20, "m2": 20, "m3": 10, "m4": 8, "m5": 10}
    points = {index: replace(real, gm_id=value, vth=0.5) for index, value in enumerate(gm_id.values())}
    density = dict(zip(gm_id, range(5)))
    swing, icmr = headroom._classic(spec, _Kit(points), density)
    # Vov 100, 100, 200, 250 and 200 mV
    assert swing.have == pytest.approx(2 * (1.8 - 0.85), rel=1e-12)
    assert icmr.need == pytest.approx(0.5 + 0.1 + 0.2, rel=1e-12)
    assert icmr.holds == holds


# five overdrives of 2 / (gm/ID) each, summing to 10 mV either side of VDD
@pytest.mark.parametrize("total, holds", [(1.79, True), (1.81, False)])
def test_classic_swing_binds_only_when_the_overdrives_leave_no_range(spec_tables, real, total, holds):
    spec = spec_file.parse(spec_tables)
    points = {index: replace(real, gm_id=10 / total, vth=0.5) for index in range(5)}
    density = dict(zip(("m1", "m2", "m3", "m4", "m5"), range(5)))
    swing, _ = headroom._classic(spec, _Kit(points), density)
    assert swing.have == pytest.approx(2 * (1.8 - total), rel=1e-9)
    assert (swing.need, swing.binding, swing.holds) == (0.0, True, holds)


def test_a_stretch_swing_target_over_the_classic_swing_does_not_stop_the_flow(spec_tables, lut_folder):
    spec_tables["targets"]["swing_vpp"] = 2.19
    result = headroom.budget(spec_file.parse(spec_tables), Kit(lut_folder))
    # M1's gm/ID counts the input gate that the tail slews
    assert result.term("classic swing").have == pytest.approx(2.177, abs=0.005)
    assert result.fits

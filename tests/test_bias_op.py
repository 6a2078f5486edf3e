"""The flow's bias point against ngspice's .op of the committed sizing's schematic at the five corners."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arcgm import benches

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "checks" / "bias_op"

# device: (cell instance, finger prefix in the cell's netlist, kit model)
DEVICES = {
    "m1": ("xinput_pair", "XM1A", "nfet_01v8_lvt"),
    "m2": ("xncascode_array", "XM2A", "nfet_01v8"),
    "m3": ("xpload_array", "XM3A", "pfet_01v8"),
    "m4": ("xpload_array", "XM4A", "pfet_01v8"),
    "m5": ("xtail_bias", "XM5", "nfet_01v8"),
    "reference": ("xtail_bias", "XREF", "nfet_01v8"),
    "casp_sink": ("xtail_bias", "XCASPSINK", "nfet_01v8"),
    "bref_sink": ("xtail_bias", "XBREFSINK", "nfet_01v8"),
    "casp_diode": ("xtail_bias", "XCASPDIODE", "pfet_01v8"),
    "casn_sink": ("xtail_bias", "XCASNSINK", "nfet_01v8"),
    "casn_mirror": ("xtail_bias", "XCASNMIRROR", "pfet_01v8"),
    "casn_source": ("xtail_bias", "XCASNSOURCE", "pfet_01v8"),
    "bref_cascode": ("xtail_bias", "XBREFCASCODE", "pfet_01v8"),
    "bref_load": ("xtail_bias", "XBREFLOAD", "pfet_01v8"),
}
CELLS = {"xinput_pair": "input_pair", "xncascode_array": "ncascode_array", "xpload_array": "pload_array",
         "xtail_bias": "tail_bias"}
# the devices that mirror or cascode the bias and are no diode
BIAS = ("m5", "casp_sink", "casn_sink", "casn_source", "bref_sink", "bref_cascode", "bref_load")
LEAST_OVER_VDSAT = 0.05      # V
VDS_AGREEMENT = 0.025        # V
CURRENT_AGREEMENT = 0.015
GAIN_AGREEMENT = 0.15


def fingers(cell, prefix):
    text = (benches.NETLISTS / f"{cell}.spice").read_text()
    found = sorted(set(re.findall(rf"^({prefix}_\d+)\s", text, re.MULTILINE)))
    if not found:
        raise AssertionError(f"{cell} has no instance {prefix}_N")
    return found


def op_deck():
    lines = ["op"]
    for name, (instance, prefix, model) in DEVICES.items():
        names = fingers(CELLS[instance], prefix)
        probe = [f"@m.xdut.{instance}.{finger.lower()}.msky130_fd_pr__{model}" for finger in names]
        for quantity in ("vds", "vdsat", "gm", "gds"):
            lines += [f"let {name}_{quantity} = abs({probe[0]}[{quantity}])",
                      f'echo "{name}_{quantity} = ${name}_{quantity}"'.replace("$", "$&")]
        lines += [f"let {name}_id = abs({' + '.join(f'{item}[id]' for item in probe)})",
                  f'echo "{name}_id = $&{name}_id"']
    bench = (benches.BENCHES / "op.sp").read_text().split(".control")[0]
    return bench + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run_corner(corner):
    values = benches.run(benches.deck(op_deck(), corner), RUNS / corner)
    return corner, {key: value for key, value in values}


@pytest.fixture(scope="module")
def measured():
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run_corner, benches.corners()))


@pytest.fixture(scope="module")
def flow(committed_flow):
    return committed_flow.points


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold", "slow_cold", "fast_hot"])
@pytest.mark.parametrize("device", BIAS)
def test_every_bias_device_keeps_room_over_its_vdsat(measured, corner, device):
    values = measured[corner]
    room = values[f"{device}_vds"] - values[f"{device}_vdsat"]
    assert room >= LEAST_OVER_VDSAT, f"{device} at {corner}: VDS - VDSAT = {room * 1000:.0f} mV"


@pytest.mark.parametrize("device", ["m1", "m2", "m3", "m4", *BIAS])
def test_the_flow_gives_each_vds_within_25_mv_of_op_at_typical(flow, measured, device):
    found, expected = flow["typical"].vds[device], measured["typical"][f"{device}_vds"]
    assert found == pytest.approx(expected, abs=VDS_AGREEMENT), device


@pytest.mark.parametrize("device", ["m1", "m2", "m3", "m4", "m5", "casp_sink", "casn_sink", "casn_source",
                                    "bref_sink", "bref_cascode"])
def test_the_flow_margin_and_gm_gds_agree_with_op_at_typical(flow, measured, device):
    point, values = flow["typical"], measured["typical"]
    gain = values[f"{device}_gm"] / values[f"{device}_gds"]
    assert point.points[device].gm_ro == pytest.approx(gain, rel=GAIN_AGREEMENT), device
    margin = point.vds[device] - point.least_vds[device]
    assert (margin >= 0) == (gain >= point.floors[device]), \
        f"{device}: flow margin {margin * 1000:.0f} mV, .op gm/gds {gain:.1f} against the floor {point.floors[device]:.1f}"


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("device", ["m1", "m5", "casp_sink", "casn_sink", "casn_source", "bref_sink"])
def test_mirrored_currents_at_their_own_vds_within_1_5_percent(flow, measured, corner, device):
    expected = measured[corner][f"{device}_id"] * 1e6
    assert flow[corner].amps[device] == pytest.approx(expected, rel=CURRENT_AGREEMENT), f"{device} at {corner}"


def test_op_prints_every_value_it_is_asked_for(measured):
    for corner, values in measured.items():
        missing = [f"{name}_{key}" for name in DEVICES for key in ("vds", "vdsat", "gm", "gds", "id")
                   if f"{name}_{key}" not in values]
        assert not missing, f"{corner}: {missing[:3]}"

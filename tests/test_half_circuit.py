"""One side of the sized stack in ngspice against predict.solve and predict.gain_db."""

import pytest

from arcgm import predict, size, spec as spec_file
from arcgm.devices import Kit
from conftest import CASES, SPEC
from test_lut_tables import LIBRARY, simulate

DECK = CASES / "sizing" / "ngspice" / "half_circuit.spice"
# drain, gate, source and bulk of each finger
NETS = {"m1": ("x", "g", "tail", "0"), "m2": ("out", "casn", "x", "0"),
        "m3": ("out", "casp", "y", "vdd"), "m4": ("y", "bref", "vdd", "vdd")}


@pytest.fixture(scope="module")
def sized(lut_folder):
    spec, kit = spec_file.load(SPEC), Kit(lut_folder)
    return spec, kit, size.run(spec, kit)


def _fingers(parts):
    return "\n".join(f"x{name}_{index} {' '.join(NETS[name])} sky130_fd_pr__{parts[name].model} "
                     f"w=3 l={parts[name].length_um:g} nf=1"
                     for name in NETS for index in range(parts[name].fingers))


def _deck(spec, op, parts, corner):
    process, temperature = spec.corners[corner]
    nodes = {key: f"{op.nodes[key]:.6f}" for key in ("tail", "vcasn", "vcasp", "vbref")}
    return DECK.read_text().format(library=LIBRARY, corner=process, temperature=temperature, vdd=spec.vdd,
                                   vicm=spec.choices["vicm"], vocm=spec.choices["vocm"], fingers=_fingers(parts),
                                   **nodes)


@pytest.mark.parametrize("corner", ["typical", "fast_hot"])
def test_half_circuit_against_the_prediction(sized, tmp_path, corner):
    spec, kit, result = sized
    op = predict.solve(spec, kit, result.sized, corner, result.verdict.design)
    amps = op.amps
    values = simulate(_deck(spec, op, result.sized.parts, corner), tmp_path)

    tail, vocm = op.nodes["tail"], spec.choices["vocm"]
    assert values["v(out)"] == pytest.approx(vocm, abs=0.001), "the servo did not hold the output at vocm"
    assert values["v(x)"] == pytest.approx(op.nodes["x"], abs=0.030)
    assert values["v(y)"] == pytest.approx(op.nodes["y"], abs=0.030)
    assert values["v(bref)"] == pytest.approx(op.nodes["vbref"], abs=0.030)
    assert values["v(x)"] - tail == pytest.approx(op.vds["m1"], abs=0.030)
    assert vocm - values["v(x)"] == pytest.approx(op.vds["m2"], abs=0.030)
    assert spec.vdd - values["v(y)"] == pytest.approx(op.vds["m4"], abs=0.030)
    assert values["i(vtail)"] * 1e6 == pytest.approx(amps["m1"], rel=0.02)
    assert values["gain"] == pytest.approx(predict.gain_db(op, amps), abs=3.0)

"""The flow's noise, slew rate and phase margin against the benches on the committed sizing's schematic."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arcgm import benches, predict

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "checks" / "predict_schematic"
PREDICTED = ("typical", "slow_hot", "fast_cold")
# capacitance added to each side of a node for the loop's second simulation, in fF
ON_Y = 300.0
ON_X = 100.0
Y_NODES = ("xdut.xpload_array.yp", "xdut.xpload_array.yn")
X_NODES = ("xdut.xp", "xdut.xn")


def _bench(name, corner, extra="", tag=""):
    text = (benches.BENCHES / f"{name}.sp").read_text()
    if extra:
        text = text.replace(".control", extra + "\n.control", 1)
    return benches.run(benches.deck(text, corner), RUNS / f"{name}{tag}_{corner}")


def _added(nodes, femtofarads):
    return "\n".join(f"Cadded{index} {node} 0 {femtofarads:g}f" for index, node in enumerate(nodes))


RUNS_WANTED = {
    **{f"noise_{corner}": ("noise", corner, "", "") for corner in PREDICTED},
    "step_typical": ("step", "typical", "", ""),
    "loop_typical": ("loop", "typical", "", ""),
    "loop_y": ("loop", "typical", _added(Y_NODES, ON_Y), "_y"),
    "loop_x": ("loop", "typical", _added(X_NODES, ON_X), "_x"),
}


@pytest.fixture(scope="module")
def measured():
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(_bench, *arguments) for key, arguments in RUNS_WANTED.items()}
        return {key: future.result() for key, future in futures.items()}


def _prediction(committed_flow, corner):
    return committed_flow.result.corners[corner]


@pytest.mark.parametrize("corner", PREDICTED)
def test_noise_within_10_percent_of_the_noise_bench(committed_flow, measured, corner):
    bench = max(benches.figures(measured[f"noise_{corner}"], "vn_nv"))
    predicted = _prediction(committed_flow, corner)["input_noise_nv"]
    assert predicted == pytest.approx(bench, rel=0.10), f"{predicted:.2f} against {bench:.2f} nV/rtHz"


def test_slew_rate_within_10_percent_of_the_step_bench_at_typical(committed_flow, measured):
    bench = benches.figures(measured["step_typical"], "sr_vus")[0]
    predicted = _prediction(committed_flow, "typical")["slew_rate_vus"]
    assert predicted == pytest.approx(bench, rel=0.10), f"{predicted:.1f} against {bench:.1f} V/us"


def test_phase_margin_within_3_degrees_of_the_loop_bench_at_typical(committed_flow, measured):
    bench = min(benches.figures(measured["loop_typical"], "pm_deg"))
    predicted = _prediction(committed_flow, "typical")["phase_margin_deg"]
    assert predicted == pytest.approx(bench, abs=3.0)


def test_capacitance_on_y_leaves_the_margin_where_it_is(measured):
    before = min(benches.figures(measured["loop_typical"], "pm_deg"))
    after = min(benches.figures(measured["loop_y"], "pm_deg"))
    assert abs(after - before) < 1.0, f"{ON_Y:g} fF on each y moved the margin from {before:.2f} to {after:.2f} deg"


def test_capacitance_on_x_costs_the_margin_that_the_pole_at_x_predicts(committed_flow, measured):
    flow, op = committed_flow, committed_flow.points["typical"]
    sized, layout = flow.result.sized, flow.result.layout
    c_loop = _prediction(flow, "typical")["c_slew_ff"]
    before, _ = predict.phase_margin_deg(sized, op, op.amps, c_loop, layout)
    after, _ = predict.phase_margin_deg(sized, op, op.amps, c_loop, {**layout, "x": layout["x"] + ON_X})
    bench_drop = min(benches.figures(measured["loop_typical"], "pm_deg")) - min(benches.figures(measured["loop_x"], "pm_deg"))
    assert before - after == pytest.approx(bench_drop, rel=0.3), \
        f"model {before - after:.2f} deg against the bench's {bench_drop:.2f} deg"
    assert math.isfinite(bench_drop) and bench_drop > 1.0

"""The swing bench's edges against the open-loop gain read again just inside and just outside them."""

import pytest

from arcgm import benches

ROOT = benches.ROOT
STEP = 0.005
FLOOR_DB = 60

GAIN_AT = """swing edge check
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice
.control
{points}
.endc
.end
"""

POINT = """alter vshiftp dc = {half}
alter vshiftn dc = {half}
op
let vod_v = v(outp) - v(outn)
echo "vod_v = $&vod_v"
ac lin 1 10 10
let response = (v(outp) - v(outn)) / v(vid)
let gain_db = vdb(response)
echo "gain_db = $&gain_db"
"""


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    values = benches.run(benches.deck((ROOT / "benches" / "swing.sp").read_text()), tmp_path_factory.mktemp("swing"))
    high, low = benches.figures(values, "swing_high_v"), benches.figures(values, "swing_low_v")
    swing = benches.figures(values, "swing_vpp")
    assert len(high) == len(low) == len(swing) == 2, "one set of figures for each clock phase"
    assert swing[0] == pytest.approx(high[0] - low[0], abs=1e-4)
    return high[0], low[0]


def test_the_gain_holds_60_db_just_inside_each_edge_and_not_just_outside(edges, tmp_path):
    high, low = edges
    targets = [high - STEP, high + STEP, low + STEP, low - STEP]
    points = "\n".join(POINT.format(half=target / 2) for target in targets)
    values = benches.run(benches.deck(GAIN_AT.format(points=points)), tmp_path)
    outputs, gains = benches.figures(values, "vod_v"), benches.figures(values, "gain_db")
    assert outputs == pytest.approx(targets, abs=0.002), "the DC loop did not put the output where asked"
    inside_high, outside_high, inside_low, outside_low = gains
    assert inside_high >= FLOOR_DB > outside_high
    assert inside_low >= FLOOR_DB > outside_low


def test_a_bench_that_prints_nothing_fails(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.figures(benches.run(benches.deck("no figures\n.control\nop\n.endc\n.end\n"), tmp_path), "swing_vpp")

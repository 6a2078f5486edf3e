import pytest

from arcgm import benches


def test_a_printed_figure_named_error_is_no_problem():
    assert benches.problems("cm_error_mv = 3.669\nwarning_count = 0\n") == []


@pytest.mark.parametrize("line", ["Error: no such vector cm_error_mv", "cm_error_mv = ", "Warning: singular matrix",
                                  "meas ac gbw_hz when vdb(response)=0 cross=last failed!"])
def test_an_error_line_or_an_empty_figure_is_a_problem(line):
    assert benches.problems(f"gain_db = 73.7\n{line}\n") == [line.strip()]


def test_a_gmin_note_is_no_problem():
    assert benches.problems("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n") == []


def test_an_unknown_corner_fails():
    with pytest.raises(benches.BenchError, match="unknown corner"):
        benches.deck("title\n.end\n", corner="nokit")


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="missing"):
        benches.deck("title\n.include benches/no_such_file.spice\n.end\n")


def test_figures_in_order_and_none_is_an_error():
    values = [("pm_deg", 79.2), ("ugf_mhz", 109.1), ("pm_deg", 80.2)]
    assert benches.figures(values, "pm_deg") == [79.2, 80.2]
    with pytest.raises(benches.BenchError):
        benches.figures(values, "gain_db")


def test_the_kit_header_follows_the_corner_spread():
    known = benches.corners()
    slow_hot, fast_cold = benches.kit_header(known["slow_hot"]), benches.kit_header(known["fast_cold"])
    assert "parameters_fet_ss.spice" in slow_hot and "parameters_cap_high.spice" in slow_hot
    assert "res_high__cap_high.spice" in slow_hot
    assert "parameters_fet_ff.spice" in fast_cold and "res_low__cap_low__lin.spice" in fast_cold
    assert "parameters_cap_nom.spice" in benches.kit_header(known["typical"])


def test_a_process_the_kit_lacks_fails():
    with pytest.raises(benches.BenchError, match="has no"):
        benches.kit_header({"name": "odd", "process": "nokit", "temp": 27})

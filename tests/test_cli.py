from decimal import Decimal

import gdstk
import pytest

from arcgm import cli, layout
from conftest import CASES, SIZING

VIEWS = {"netlist": (".spice",), "layout": (".gds", ".rings.json")}


def run(capsys, *argv):
    status = cli.main([str(a) for a in argv])
    return status, capsys.readouterr()


# ill-formed sizing files end in a message naming the input, never a traceback

@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("case, cell, words", [
    ("not_utf8.toml", "input_pair", ["not_utf8.toml", "UTF-8"]),
    ("model_list.toml", "input_pair", ["m1", "model = ['nfet_01v8_lvt']"]),
    ("device_number.toml", "input_pair", ["device = 5", "table"]),
    ("device_entry_number.toml", "input_pair", ["m1 = 5", "table"]),
    ("width_nan.toml", "input_pair", ["m1", "w = nan"]),
    ("length_inf.toml", "input_pair", ["m1", "l = inf"]),
    ("capacitors_number.toml", "cmfb_caps", ["capacitors = 5", "table"]),
    ("capacitor_unit_odd_5nm.toml", "cmfb_caps", ["unit = 2.345", "multiple of 0.01 um"]),
])
def test_ill_formed_sizing_is_named(command, case, cell, words, tmp_path, capsys):
    status, output = run(capsys, command, cell, "--sizing", CASES / "sizing" / case, "--out", tmp_path)
    assert status == 1
    for word in words:
        assert word in output.err
    assert list(tmp_path.iterdir()) == []


def test_sizing_path_that_is_a_folder_says_so(tmp_path, capsys):
    status, output = run(capsys, "netlist", "input_pair", "--sizing", tmp_path, "--out", tmp_path / "out")
    assert status == 1
    assert f"sizing file {tmp_path} is a folder" in output.err


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_out_naming_a_file_is_refused(command, tmp_path, capsys):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    status, output = run(capsys, command, "input_pair", "--sizing", SIZING, "--out", taken)
    assert status == 1
    assert f"{taken}" in output.err and "not a folder" in output.err
    assert taken.read_text() == "kept\n"


# a refused run leaves no view of any cell that it was asked to build

@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_refused_run_leaves_no_stale_view(command, tmp_path, capsys):
    cells = ["input_pair", "ncascode_array"]
    assert run(capsys, command, *cells, "--sizing", SIZING, "--out", tmp_path)[0] == 0
    built = sorted(p.name for p in tmp_path.iterdir())
    assert len(built) == len(cells) * len(VIEWS[command])

    # m1 is valid in this file and m2 is refused
    status, output = run(capsys, command, *cells, "--sizing", CASES / "sizing" / "zero_fingers.toml", "--out", tmp_path)
    assert status == 1
    assert "m2" in output.err
    assert list(tmp_path.iterdir()) == []


def test_refused_run_keeps_views_of_cells_it_was_not_asked_for(tmp_path, capsys):
    assert run(capsys, "layout", "cmfb_caps", "--sizing", SIZING, "--out", tmp_path)[0] == 0
    status, _ = run(capsys, "layout", "ncascode_array", "--sizing", CASES / "sizing" / "zero_fingers.toml", "--out", tmp_path)
    assert status == 1
    assert (tmp_path / "cmfb_caps.gds").exists()


# footprint as the exact bounding-box area that signoff's area figure is compared with

def gds_area_nm2(path):
    (top,) = gdstk.read_gds(str(path)).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    return round((x1 - x0) * 1000) * round((y1 - y0) * 1000)


@pytest.mark.parametrize("cell", ["input_pair", "cmfb_caps"])
def test_footprint_prints_the_exact_area(cell, sizing, tmp_path, capsys):
    status, output = run(capsys, "footprint", cell, "--sizing", SIZING)
    assert status == 0
    name, value, unit = output.out.split()
    gds = layout.write(cell, sizing, tmp_path)
    assert (name, unit) == (cell, "um2")
    assert Decimal(value) == Decimal(gds_area_nm2(gds)) / 1000000


def test_footprint_against_hand_calculation(capsys):
    # the ncascode_array case of tests/test_layout.py, in exact decimals
    first = Decimal("0.285") * 2 + Decimal("0.5") * 3 + Decimal("0.28") * 2
    middle = Decimal("0.285") * 2 + Decimal("0.5") * 4 + Decimal("0.28") * 3
    width = 2 * first + middle + 2 * Decimal("0.27") + 2 * Decimal("0.74")
    height = Decimal("3.0") + 2 * Decimal("0.46") + 2 * Decimal("0.615")
    status, output = run(capsys, "footprint", "ncascode_array", "--sizing", CASES / "sizing" / "hand_footprint.toml")
    assert status == 0
    assert output.out.split()[1] == f"{(width * height).normalize():f}"


import json

import gdstk
import pytest

from arcgm import cli, layout, netlist
from arcgm import sizing as sizing_file
from arcgm.layout.drawing import Drawing, LayoutError
from arcgm.layout.mos import Gate, Row, draw_row
from arcgm.layout.rings import guard_ring
from conftest import CASES, ROOT

CELLS = ["input_pair", "ncascode_array"]


def read_top(path):
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return top


def boxes(cell, layer, datatype):
    return [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == datatype]


def overlap(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return max(0.0, min(ax1, bx1) - max(ax0, bx0)), max(0.0, min(ay1, by1) - max(ay0, by0))


# footprint against the written GDS

@pytest.mark.parametrize("cell", CELLS)
def test_footprint_equals_gds_bounding_box(cell, sizing, tmp_path):
    area = layout.footprint(cell, sizing)
    gds = layout.write(cell, sizing, tmp_path)
    (x0, y0), (x1, y1) = read_top(gds).bounding_box()
    assert area == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def test_whole_ota_footprint_equals_gds_bounding_box(sizing, tmp_path):
    area = layout.footprint("telescopic_ota", sizing)
    gds = layout.write("telescopic_ota", sizing, tmp_path)
    top = read_top(gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    assert area == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)
    assert sorted(reference.cell.name for reference in top.references) == sorted(layout.floorplan.CELLS)
    assert not top.polygons


def test_sizing_file_area_is_the_whole_ota_footprint(sizing):
    area = layout.footprint("telescopic_ota", sizing)
    for corner in ("typical", "slow_hot", "fast_cold"):
        assert sizing["predictions"][corner]["area_um2"] == pytest.approx(area, rel=5e-5)
    assert sizing["optimizer"]["footprint_um2"] == pytest.approx(area, rel=5e-5)


def test_whole_ota_rings_are_every_cell_ring(sizing, tmp_path):
    layout.write("telescopic_ota", sizing, tmp_path)
    groups = json.loads((tmp_path / "telescopic_ota.rings.json").read_text())["groups"]
    names = sorted(group["name"] for cell in layout.floorplan.CELLS for group in layout.build(cell, sizing).groups)
    assert sorted(group["name"] for group in groups) == names


def test_footprint_writes_nothing(sizing, monkeypatch, tmp_path):
    def refuse(*args, **kwargs):
        raise AssertionError("footprint wrote a file")

    monkeypatch.setattr(Drawing, "write_gds", refuse)
    monkeypatch.chdir(tmp_path)
    assert layout.footprint("input_pair", sizing) > 0
    assert list(tmp_path.iterdir()) == []


def test_footprint_grows_with_the_device(first_estimate):
    wider = json.loads(json.dumps(first_estimate))
    wider["device"]["m2"]["w"] = 24.0
    assert layout.footprint("ncascode_array", wider) > layout.footprint("ncascode_array", first_estimate)


# devices drawn as sized

@pytest.mark.parametrize("cell, device, dummies", [("input_pair", "m1", 4), ("ncascode_array", "m2", 2)])
def test_gates_match_the_sizing(cell, device, dummies, sizing, tmp_path):
    top = read_top(layout.write(cell, sizing, tmp_path))
    part = sizing_file.device(sizing, device)
    diffusion = boxes(top, 65, 20)
    gates = []
    for poly in boxes(top, 66, 20):
        for diff in diffusion:
            width, height = overlap(poly, diff)
            if width > 0 and height > 0:
                gates.append((width, height))
    assert len(gates) == 2 * part.fingers + dummies
    assert all(w == pytest.approx(part.l_um) for w, _ in gates)
    assert all(h == pytest.approx(part.finger_width / 1000) for _, h in gates)


def assert_pins(top, ports):
    """Every label is a port, on metal of the layer that ports gives it, with a pin over it."""
    labels = {label.text: label for label in top.labels}
    assert len(top.labels) == len(ports)
    assert set(labels) == set(ports)
    for name, label in labels.items():
        assert (label.layer, label.texttype) == (ports[name], 5), name
        x, y = label.origin
        for datatype in (20, 16):
            shapes = boxes(top, label.layer, datatype)
            assert any(x0 <= x <= x1 and y0 <= y <= y1 for (x0, y0), (x1, y1) in shapes), (name, datatype)


@pytest.mark.parametrize("cell, ports", [
    ("input_pair", dict.fromkeys(["inp", "inn", "xp", "xn", "tail", "vss"], 68)),
    ("ncascode_array", dict(dict.fromkeys(["xp", "xn", "outp", "outn", "vcasn"], 69), vss=68)),
])
def test_every_port_is_a_pin_on_metal(cell, ports, sizing, tmp_path):
    assert_pins(read_top(layout.write(cell, sizing, tmp_path)), ports)


def test_input_pair_is_common_centroid(sizing):
    drawing = layout.build("input_pair", sizing)
    assert drawing.groups[0]["name"] == "m1"
    # gate centres of each side, weighted equally, share one centroid
    m1 = sizing_file.device(sizing, "m1")
    from arcgm.layout.cells import arrange, unit

    slot = m1.fingers // 4
    # an odd slot splits the row into islands, which stand in the same order
    islands = arrange([unit("tail", "xp", "inp", slot, "a"), unit("tail", "xn", "inn", slot, "b"),
                       unit("tail", "xn", "inn", slot, "b"), unit("tail", "xp", "inp", slot, "a")])
    row = [item for island in islands for item in island]
    names = [item.net for item in row if isinstance(item, Gate)]
    positions = {net: [i for i, n in enumerate(names) if n == net] for net in ("inp", "inn")}
    centre = (len(names) - 1) / 2
    for net, places in positions.items():
        assert sum(places) / len(places) == pytest.approx(centre), net


# rings, judged by the project's own check

@pytest.mark.parametrize("cell", CELLS)
def test_generated_rings_pass_the_check(cell, sizing, tmp_path, ring_check):
    gds = layout.write(cell, sizing, tmp_path)
    result = ring_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("guard_ring: PASS")


def test_nwell_ring_around_pmos_row_passes_the_check(tmp_path, ring_check):
    row = Row(
        islands=[["vdd", Gate(None), "vdd", Gate("bias"), "out", Gate("bias"), "vdd", Gate(None), "vdd"]],
        length=500, finger_width=2000, mos_type="p", gate_sides={"bias": "top"}, dummy_side="bottom",
        tracks=["vdd", "out"],
    )
    drawing = Drawing("pmos_row")
    drawing.place(draw_row(row).drawing)
    inner = drawing.bbox()
    drawing.groups.append({"name": "m4", "kind": "pmos", "net": "vdd", "box": inner})
    guard_ring(drawing, inner, "pmos", "vdd")
    drawing.write_gds(tmp_path / "pmos_row.gds")
    groups = [dict(g, box=[v / 1000 for v in g["box"]]) for g in drawing.groups]
    (tmp_path / "pmos_row.rings.json").write_text(json.dumps({"cell": "pmos_row", "groups": groups}))
    result = ring_check(tmp_path / "pmos_row.gds")
    assert result.returncode == 0, result.stdout + result.stderr


# bad generator input stops with the device and value, and writes no GDS

@pytest.mark.parametrize("case, words", [
    ("narrow_finger.toml", ["m1", "0.4 um", "0.42 um"]),
    ("zero_fingers.toml", ["m2", "fingers = 0"]),
    ("short_gate.toml", ["m1", "l = 0.1"]),
    ("unknown_model.toml", ["m1", "nokit_nfet"]),
    ("missing_m2.toml", ["m2", "not in the sizing file"]),
    ("garbled.toml", ["not valid TOML"]),
    ("absent.toml", ["not found"]),
])
def test_bad_input_stops_without_gds(case, words, tmp_path, capsys):
    out = tmp_path / "gds"
    status = cli.main(["layout", *CELLS, "--sizing", str(CASES / "sizing" / case), "--out", str(out)])
    message = capsys.readouterr().err
    assert status == 1
    for word in words:
        assert word in message
    assert not list(out.glob("*.gds")) if out.exists() else True


def test_bad_input_removes_a_stale_gds(tmp_path, sizing):
    layout.write("ncascode_array", sizing, tmp_path)
    assert (tmp_path / "ncascode_array.gds").exists()
    status = cli.main(["layout", "ncascode_array", "--sizing", str(CASES / "sizing" / "zero_fingers.toml"), "--out", str(tmp_path)])
    assert status == 1
    assert not (tmp_path / "ncascode_array.gds").exists()
    assert not (tmp_path / "ncascode_array.rings.json").exists()


def test_finger_count_that_breaks_the_centroid_is_refused(sizing):
    odd = json.loads(json.dumps(sizing))
    odd["device"]["m1"].update(w=18.0, fingers=6)
    with pytest.raises(sizing_file.SizingError, match="m1: fingers = 6 must be a multiple of 4"):
        layout.build("input_pair", odd)
    with pytest.raises(sizing_file.SizingError, match="m1: fingers = 6 must be a multiple of 4"):
        netlist.render("input_pair", odd)


def test_row_refuses_a_dummy_inside_an_island():
    row = Row(islands=[["a", Gate("g"), "b", Gate(None), "a", Gate("g"), "b"]], length=500, finger_width=1000,
              gate_sides={"g": "top"}, tracks=["a", "b"])
    with pytest.raises(LayoutError, match="dummy"):
        draw_row(row)


def test_row_refuses_tracks_that_do_not_fit():
    row = Row(islands=[["a", Gate("g"), "b", Gate("g"), "c", Gate("g"), "d"]], length=500, finger_width=600,
              gate_sides={"g": "top"}, tracks=["a", "b", "c", "d"])
    with pytest.raises(LayoutError, match="too narrow"):
        draw_row(row)


def test_off_grid_rectangle_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        Drawing("x").rect("met1", 0, 0, 142, 300)


def test_footprint_against_hand_calculation():
    sizing = sizing_file.load(CASES / "sizing" / "hand_footprint.toml")
    # M2 at 12/0.5 in 4 fingers: islands [xp D xp g outp g xp] [xn g outn g xn g outn g xn] [mirror of the first].
    # Columns are 0.285 um at an island's end and 0.28 um inside, islands 0.27 um apart.
    first = 0.285 + 0.5 + 0.28 + 0.5 + 0.28 + 0.5 + 0.285
    middle = 0.285 + 4 * 0.5 + 3 * 0.28 + 0.285
    row = 2 * first + middle + 2 * 0.27
    # nsdm 0.125 past the row, then 0.2 clearance, a 0.29 tap ring and 0.125 of psdm on each side
    width = row + 2 * (0.125 + 0.2 + 0.29 + 0.125)
    # npc 0.46 um past the diffusion on both sides (gate strap on top, dummy heads below)
    height = 3.0 + 2 * 0.46 + 2 * (0.2 + 0.29 + 0.125)
    assert layout.footprint("ncascode_array", sizing) == pytest.approx(width * height, abs=1e-6)

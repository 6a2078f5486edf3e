import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from arcgm import cli
from conftest import SIZING

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "guard_ring"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
}

BOX = (0.0, 0.0, 4.0, 3.0)
NEXT_BOX = (10.0, 0.0, 14.0, 3.0)
FAR_BOX = (30.0, 0.0, 34.0, 3.0)
BUILT = ["input_pair", "ncascode_array", "pload_array"]

# licon and mcon of the drawn rings
CUT = 0.17
CUT_STEP = 0.5


# geometry

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def frame(cell, layer, outer, width, gap=0.0):
    """A frame of rectangles, with a gap of the given width at the middle of its bottom side."""
    x0, y0, x1, y1 = outer
    middle = (x0 + x1) / 2
    if gap:
        rect(cell, layer, x0, y0, middle - gap / 2, y0 + width)
        rect(cell, layer, middle + gap / 2, y0, x1, y0 + width)
    else:
        rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0, x0 + width, y1)
    rect(cell, layer, x1 - width, y0, x1, y1)


def cut(cell, layer, x, y):
    half = CUT / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def along(outer, step):
    """Points no more than step apart on the centre line of a 0.5 um ring, corners included."""
    x0, y0, x1, y1 = grow(outer, -0.25)
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
    points = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:]):
        count = math.ceil(max(abs(bx - ax), abs(by - ay)) / step)
        points += [(ax + (bx - ax) * i / count, ay + (by - ay) * i / count) for i in range(count)]
    return points


def ring(cell, box, implant, net=None, clearance=1.0, gap=False, label_type=5, sparse=(), open_metal=False):
    """A ring contacted all round, or, for the layers named in sparse, at three spots only."""
    outer = grow(box, clearance + 0.5)
    x0, y0, x1, y1 = outer
    frame(cell, "tap", outer, 0.5, 1.0 if gap else 0.0)
    frame(cell, implant, grow(outer, 0.125), 0.75)
    frame(cell, "li1", outer, 0.5)
    # a met1 gap narrow enough to fall between two mcons
    frame(cell, "met1", outer, 0.5, 0.2 if open_metal else 0.0)

    top = ((x0 + x1) / 2, y1 - 0.25)
    spots = [top, (x0 + 0.25, (y0 + y1) / 2), (x1 - 0.25, (y0 + y1) / 2)]
    for layer in ("licon", "mcon"):
        for x, y in spots if layer in sparse else along(outer, CUT_STEP):
            cut(cell, layer, x, y)

    if net:
        x, y = top
        cell.add(gdstk.Label(net, (x, y), layer=68, texttype=label_type))
        rect(cell, "met1_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def transistor(cell, box):
    x0, y0, x1, y1 = box
    rect(cell, "diff", *box)
    middle = (x0 + x1) / 2
    rect(cell, "poly", middle - 0.25, y0 - 0.13, middle + 0.25, y1 + 0.13)


def device(cell, box, kind="nmos", nwell=None, gate=True):
    """A transistor with its implant and, for PMOS unless told otherwise, an n-well reaching past the ring."""
    if gate:
        transistor(cell, box)
    else:
        rect(cell, "diff", *box)
    rect(cell, "nsdm" if kind == "nmos" else "psdm", *grow(box, 0.125))
    if nwell is None:
        nwell = kind == "pmos"
    if nwell:
        rect(cell, "nwell", *grow(box, 2.5))


def group(name, kind, net, box):
    return {"name": name, "kind": kind, "net": net, "box": list(box)}


def new_layout(name="input_pair"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    return library, library.new_cell(name)


def save(tmp_path, library, groups, cell="input_pair"):
    gds = tmp_path / f"{cell}.gds"
    rings = tmp_path / f"{cell}.rings.json"
    library.write_gds(gds)
    rings.write_text(json.dumps({"cell": cell, "groups": groups}))
    return gds, rings


# running the check

def python_exe():
    found = shutil.which(PYTHON_EXE)
    assert found, f"PYTHON_EXE {PYTHON_EXE} is missing, the guard-ring check cannot run"
    return found


def guard_ring(gds, rings):
    return subprocess.run(
        [python_exe(), str(CHECK), str(gds), str(rings)],
        capture_output=True, text=True, timeout=60,
    )


def check_one(tmp_path, library, kind="nmos", net="vss", box=BOX, name="m1"):
    """The check on a layout that declares a single group."""
    return guard_ring(*save(tmp_path, library, [group(name, kind, net, box)]))


def passed(result):
    lines = result.stdout.strip().splitlines()
    return result.returncode == 0 and lines[-1:] == ["guard_ring: PASS"]


def failed(result):
    lines = result.stdout.strip().splitlines()
    return result.returncode != 0 and lines[-1:] == ["guard_ring: FAIL"]


# ring geometry cases

@pytest.mark.parametrize("label_type", [5, 16])
def test_intact_p_ring_passes(tmp_path, label_type):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "VSS", label_type=label_type)
    result = check_one(tmp_path, library)
    assert passed(result), result.stdout + result.stderr
    assert "m1 nmos vss: inside P+ ring on VSS" in result.stdout


def test_intact_n_ring_in_nwell_passes(tmp_path):
    library, cell = new_layout()
    device(cell, BOX, "pmos")
    ring(cell, BOX, "nsdm", "vdd")
    result = check_one(tmp_path, library, "pmos", "vdd", name="m3")
    assert passed(result), result.stdout + result.stderr


def test_ring_in_placed_subcell_passes(tmp_path):
    library, top = new_layout()
    child = library.new_cell("ring_vss")
    ring(child, BOX, "psdm")
    top.add(gdstk.Reference(child, (10, 0)))
    top.add(gdstk.Label("vss", (12, 4.25), layer=68, texttype=5))
    device(top, NEXT_BOX)
    result = check_one(tmp_path, library, box=NEXT_BOX)
    assert passed(result), result.stdout + result.stderr


def test_ring_with_gap_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss", gap=True)
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "m1 nmos vss: no closed P+ ring" in result.stdout


@pytest.mark.parametrize("kind, implant, nwell, expected", [
    ("nmos", "nsdm", False, "no closed P+ ring"),
    ("pmos", "psdm", True, "no closed N+ ring"),
    ("pmos", "nsdm", False, "not all of it is N+ tap inside nwell"),
])
def test_wrong_ring_type_fails(tmp_path, kind, implant, nwell, expected):
    library, cell = new_layout()
    device(cell, BOX, kind, nwell=nwell)
    ring(cell, BOX, implant, "vss")
    result = check_one(tmp_path, library, kind)
    assert failed(result), result.stdout
    assert expected in result.stdout


@pytest.mark.parametrize("box", [FAR_BOX, (3.0, 0.0, 6.0, 3.0)])
def test_group_outside_ring_fails(tmp_path, box):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library, box=box)
    assert failed(result), result.stdout
    assert "no closed tap ring encloses it" in result.stdout


def test_ring_on_wrong_net_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vdd")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "P+ ring is not on vss (found a ring on vdd)" in result.stdout


def test_unlabelled_ring_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "no net label" in result.stdout


def source_on_ring(cell, gate):
    """A device whose source is tied in li1 to the ring and whose drain is labelled out."""
    device(cell, BOX, gate=gate)
    for x in (0.5, 3.5):
        rect(cell, "licon", x - 0.085, 1.415, x + 0.085, 1.585)
    rect(cell, "li1", -1.5, 1.4, 0.7, 1.6)
    rect(cell, "li1", 3.3, 1.4, 3.7, 1.6)
    rect(cell, "mcon", 3.415, 1.415, 3.585, 1.585)
    rect(cell, "met1", 3.3, 1.3, 3.7, 1.7)
    cell.add(gdstk.Label("out", (3.5, 1.5), layer=68, texttype=5))


def test_ring_on_the_source_net_passes(tmp_path):
    # the gate splits the diffusion, so the ring on the source net does not reach the drain
    library, cell = new_layout()
    source_on_ring(cell, gate=True)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert passed(result), result.stdout + result.stderr


def test_ring_joined_to_a_drain_through_bare_diffusion_fails(tmp_path):
    library, cell = new_layout()
    source_on_ring(cell, gate=False)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "a ring shorting out and vss" in result.stdout


# several groups or rings

@pytest.mark.parametrize("reverse", [False, True])
def test_one_group_outside_rings_fails_in_either_order(tmp_path, reverse):
    library, cell = new_layout()
    device(cell, BOX)
    device(cell, FAR_BOX)
    ring(cell, BOX, "psdm", "vss")
    groups = [group("m1", "nmos", "vss", BOX), group("m2", "nmos", "vss", FAR_BOX)]
    result = guard_ring(*save(tmp_path, library, groups[::-1] if reverse else groups))
    assert failed(result), result.stdout
    assert "m1 nmos vss: inside P+ ring on vss" in result.stdout
    assert "m2 nmos vss: no closed P+ ring" in result.stdout


@pytest.mark.parametrize("reverse", [False, True])
def test_one_ring_on_wrong_net_fails_in_either_order(tmp_path, reverse):
    library, cell = new_layout()
    device(cell, BOX)
    device(cell, NEXT_BOX)
    ring(cell, BOX, "psdm", "vss")
    ring(cell, NEXT_BOX, "psdm", "vdd")
    groups = [group("m1", "nmos", "vss", BOX), group("m2", "nmos", "vss", NEXT_BOX)]
    result = guard_ring(*save(tmp_path, library, groups[::-1] if reverse else groups))
    assert failed(result), result.stdout
    assert "m2 nmos vss: P+ ring is not on vss (found a ring on vdd)" in result.stdout


@pytest.mark.parametrize("inner, outer", [("vss", "vdd"), ("vdd", "vss")])
def test_nested_rings_pass_when_either_is_on_the_net(tmp_path, inner, outer):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", inner)
    ring(cell, BOX, "psdm", outer, clearance=3.0)
    result = check_one(tmp_path, library)
    assert passed(result), result.stdout + result.stderr


# unusable inputs

@pytest.fixture
def good_gds(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss")
    return save(tmp_path, library, [group("m1", "nmos", "vss", BOX)])


def test_missing_gds_fails(tmp_path, good_gds):
    missing = tmp_path / "absent.gds"
    result = guard_ring(missing, good_gds[1])
    assert failed(result), result.stdout
    assert f"GDS not found: {missing}" in result.stdout


def test_garbage_gds_fails(tmp_path, good_gds):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 4)
    result = guard_ring(garbage, good_gds[1])
    assert failed(result), result.stdout
    assert f"cannot read GDS {garbage}" in result.stdout


def test_missing_rings_file_fails(tmp_path, good_gds):
    missing = tmp_path / "absent.rings.json"
    result = guard_ring(good_gds[0], missing)
    assert failed(result), result.stdout
    assert f"rings file not found: {missing}" in result.stdout


@pytest.mark.parametrize("name, expected", [
    ("garbled", "is not readable JSON"),
    ("no_groups", "declares no groups"),
    ("unknown_kind", "group 0 (m1): unknown kind 'cmos'"),
    ("missing_net", "group 0 (m1): missing field 'net'"),
    ("other_cell", "cell 'tail_source' not found"),
])
def test_unusable_rings_file_fails(good_gds, name, expected):
    result = guard_ring(good_gds[0], CASES / f"{name}.rings.json")
    assert failed(result), result.stdout
    assert expected in result.stdout


def test_check_function_returns_failures(tmp_path, good_gds):
    script = (
        "import sys\n"
        f"sys.path.insert(0, {str(CHECK.parent)!r})\n"
        "from guard_ring import check\n"
        "print(len(check(sys.argv[1], sys.argv[2])), len(check(sys.argv[3], sys.argv[2])))\n"
    )
    result = subprocess.run(
        [python_exe(), "-c", script, str(good_gds[0]), str(good_gds[1]), str(tmp_path / "absent.gds")],
        capture_output=True, text=True, timeout=60,
    )
    assert result.stdout.split() == ["0", "1"], result.stdout + result.stderr


# every gate must belong to a declared group

def test_gate_inside_the_declared_group_passes(tmp_path):
    library, cell = new_layout()
    device(cell, (1.0, 0.5, 3.0, 2.5))
    ring(cell, BOX, "psdm", "vss")
    assert passed(check_one(tmp_path, library))


@pytest.mark.parametrize("stray", [
    FAR_BOX,               # outside every ring
    (3.0, 0.5, 5.0, 2.5),  # inside the ring, across the declared box's edge
])
def test_gate_outside_every_group_fails(stray, tmp_path):
    library, cell = new_layout()
    device(cell, (1.0, 0.5, 3.0, 2.5))
    device(cell, stray)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert not passed(result)
    assert "lies in no declared group" in result.stdout


# gate type read from implant and well

def test_pmos_row_in_p_ring_declared_nmos_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX, "pmos", nwell=False)
    rect(cell, "nwell", *grow(BOX, 0.5))
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "m1 nmos vss: gates in the layout read as pmos but the sidecar says nmos" in result.stdout


@pytest.mark.parametrize("reverse", [False, True])
def test_gates_of_both_types_in_one_group_fail(tmp_path, reverse):
    library, cell = new_layout()
    kinds = ["nmos", "pmos"][::-1] if reverse else ["nmos", "pmos"]
    for kind, box in zip(kinds, [(0.0, 0.0, 1.5, 3.0), (2.5, 0.0, 4.0, 3.0)]):
        device(cell, box, kind, nwell=False)
        if kind == "pmos":
            rect(cell, "nwell", *grow(box, 0.5))
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "read as nmos and pmos but the sidecar says nmos" in result.stdout


@pytest.mark.parametrize("implants, nwell", [
    ((), False),
    (("nsdm", "psdm"), False),
    (("nsdm",), True),
    (("psdm",), False),
], ids=["no_implant", "both_implants", "nsdm_in_nwell", "psdm_outside_nwell"])
def test_gate_of_unknown_type_fails(tmp_path, implants, nwell):
    library, cell = new_layout()
    transistor(cell, BOX)
    for implant in implants:
        rect(cell, implant, *grow(BOX, 0.125))
    if nwell:
        rect(cell, "nwell", *grow(BOX, 0.5))
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "read as unknown but the sidecar says nmos (gate of unknown type at (2.000, 1.500) um)" in result.stdout


def test_group_without_a_gate_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX, gate=False)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert "m1 nmos vss: no gate in the group's box" in result.stdout


@pytest.mark.parametrize("kind, implant, nwell_frame, expected", [
    ("pmos", "psdm", False, "(only a P+ ring encloses it)"),
    ("nmos", "nsdm", True, "(only an N+ ring encloses it)"),
], ids=["p_ring", "n_ring"])
def test_ring_of_the_other_type_is_named_with_its_article(tmp_path, kind, implant, nwell_frame, expected):
    library, cell = new_layout()
    device(cell, BOX, kind, nwell=False)
    if kind == "pmos":
        rect(cell, "nwell", *grow(BOX, 0.5))
    if nwell_frame:
        frame(cell, "nwell", grow(BOX, 2.5), 1.5)
    ring(cell, BOX, implant, "vss")
    result = check_one(tmp_path, library, kind)
    assert failed(result), result.stdout
    assert expected in result.stdout


# contacts and metal all round the ring

@pytest.mark.parametrize("sparse, open_metal, expected", [
    (("licon", "mcon"), False, "P+ ring on vss goes more than 1 um without a licon, first at"),
    (("mcon",), False, "P+ ring on vss goes more than 1 um without an mcon from its li1 to met1"),
    ((), True, "P+ ring on vss has no met1 loop closed around the group"),
], ids=["licon", "mcon", "met1"])
def test_ring_short_of_contacts_or_metal_fails(tmp_path, sparse, open_metal, expected):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss", sparse=sparse, open_metal=open_metal)
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert expected in result.stdout


@pytest.mark.parametrize("reverse", [False, True])
def test_one_ring_short_of_licons_fails_in_either_order(tmp_path, reverse):
    library, cell = new_layout()
    device(cell, BOX)
    device(cell, NEXT_BOX)
    ring(cell, BOX, "psdm", "vss")
    ring(cell, NEXT_BOX, "psdm", "vss", sparse=("licon",))
    groups = [group("m1", "nmos", "vss", BOX), group("m2", "nmos", "vss", NEXT_BOX)]
    result = guard_ring(*save(tmp_path, library, groups[::-1] if reverse else groups))
    assert failed(result), result.stdout
    assert "m2 nmos vss: P+ ring on vss goes more than 1 um without a licon" in result.stdout


@pytest.mark.parametrize("sparse_clearance", [1.0, 3.0])
def test_nested_rings_pass_when_either_is_contacted(tmp_path, sparse_clearance):
    library, cell = new_layout()
    device(cell, BOX)
    for clearance in (1.0, 3.0):
        sparse = ("licon", "mcon") if clearance == sparse_clearance else ()
        ring(cell, BOX, "psdm", "vss", clearance=clearance, sparse=sparse)
    result = check_one(tmp_path, library)
    assert passed(result), result.stdout + result.stderr


# the group's own diffusion and poly stay inside the ring

@pytest.mark.parametrize("layer, box, expected", [
    ("diff", (3.5, 1.0, 6.0, 2.0), "diff at (5.500, 1.500) um lies outside the hole of the P+ ring"),
    ("poly", (1.75, 3.0, 2.25, 5.0), "poly at (2.000, 4.500) um lies outside the hole of the P+ ring"),
], ids=["diff", "poly"])
def test_ring_across_the_group_fails(tmp_path, layer, box, expected):
    library, cell = new_layout()
    device(cell, BOX)
    rect(cell, layer, *box)
    ring(cell, BOX, "psdm", "vss")
    result = check_one(tmp_path, library)
    assert failed(result), result.stdout
    assert expected in result.stdout


# damaged copies of the built cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    assert cli.main(["layout", *BUILT, "--sizing", str(SIZING), "--out", str(folder)]) == 0
    return folder


def built_copy(built, tmp_path, name):
    for suffix in (".gds", ".rings.json"):
        shutil.copy(built / f"{name}{suffix}", tmp_path)
    return tmp_path / f"{name}.gds", tmp_path / f"{name}.rings.json"


def damage(gds, change):
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    change(top)
    library.write_gds(str(gds))


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


@pytest.mark.parametrize("name", BUILT)
def test_built_ring_with_one_licon_left_fails(built, tmp_path, name):
    gds, rings = built_copy(built, tmp_path, name)
    x0, y0, x1, y1 = json.loads(rings.read_text())["groups"][0]["box"]

    def outside_group(polygon):
        (a, b), (c, d) = polygon.bounding_box()
        return c <= x0 or a >= x1 or d <= y0 or b >= y1

    damage(gds, lambda cell: cell.remove(*[p for p in on_layer(cell, "licon") if outside_group(p)][1:]))
    result = guard_ring(gds, rings)
    assert failed(result), result.stdout
    assert "goes more than 1 um without a licon" in result.stdout


def strip(polygon, outer, place):
    """A 5 nm strip of one side of the ring's tap, along its outer edge or its centre line."""
    (a, b), (c, d) = polygon.bounding_box()
    x0, y0, x1, y1 = outer
    if c - a > d - b:
        if place == "middle":
            b = round((b + d) / 2, 3)
        elif math.isclose(b, y0):
            b = y0
        else:
            b = y1 - 0.005
        d = b + 0.005
    else:
        if place == "middle":
            a = round((a + c) / 2, 3)
        elif math.isclose(a, x0):
            a = x0
        else:
            a = x1 - 0.005
        c = a + 0.005
    number, datatype = LAYERS["tap"]
    return gdstk.rectangle((a, b), (c, d), layer=number, datatype=datatype)


def cut_tap_to_strips(cell, place):
    taps = on_layer(cell, "tap")
    corners = [corner for polygon in taps for corner in polygon.bounding_box()]
    outer = (min(x for x, _ in corners), min(y for _, y in corners),
             max(x for x, _ in corners), max(y for _, y in corners))
    cell.remove(*taps)
    cell.add(*[strip(polygon, outer, place) for polygon in taps])


@pytest.mark.parametrize("place", ["outer", "middle"])
@pytest.mark.parametrize("name", BUILT)
def test_built_ring_cut_to_a_strip_fails(built, tmp_path, name, place):
    gds, rings = built_copy(built, tmp_path, name)
    damage(gds, lambda cell: cut_tap_to_strips(cell, place))
    result = guard_ring(gds, rings)
    assert failed(result), result.stdout
    assert "goes more than 1 um without a licon" in result.stdout


def test_built_pmos_group_declared_nmos_fails(built, tmp_path):
    gds, rings = built_copy(built, tmp_path, "pload_array")
    data = json.loads(rings.read_text())
    data["groups"][0]["kind"] = "nmos"
    rings.write_text(json.dumps(data))
    result = guard_ring(gds, rings)
    assert failed(result), result.stdout
    assert "m3_m4 nmos vdd: gates in the layout read as pmos but the sidecar says nmos" in result.stdout

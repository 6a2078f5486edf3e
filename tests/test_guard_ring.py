import json
import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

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


# geometry

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def frame(cell, layer, outer, width, gap=False):
    x0, y0, x1, y1 = outer
    middle = (x0 + x1) / 2
    if gap:
        rect(cell, layer, x0, y0, middle - 0.5, y0 + width)
        rect(cell, layer, middle + 0.5, y0, x1, y0 + width)
    else:
        rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0, x0 + width, y1)
    rect(cell, layer, x1 - width, y0, x1, y1)


def ring(cell, box, implant, net=None, clearance=1.0, gap=False, label_type=5):
    outer = grow(box, clearance + 0.5)
    x0, y0, x1, y1 = outer
    frame(cell, "tap", outer, 0.5, gap)
    frame(cell, implant, grow(outer, 0.125), 0.75)
    frame(cell, "li1", outer, 0.5)
    frame(cell, "met1", outer, 0.5)

    # contacts at the middle of the top, left and right sides
    spots = [((x0 + x1) / 2, y1 - 0.25), (x0 + 0.25, (y0 + y1) / 2), (x1 - 0.25, (y0 + y1) / 2)]
    for x, y in spots:
        rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    if net:
        x, y = spots[0]
        cell.add(gdstk.Label(net, (x, y), layer=68, texttype=label_type))
        rect(cell, "met1_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def device(cell, box, nwell=False):
    rect(cell, "diff", *box)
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
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert passed(result), result.stdout + result.stderr
    assert "m1 nmos vss: inside P+ ring on VSS" in result.stdout


def test_intact_n_ring_in_nwell_passes(tmp_path):
    library, cell = new_layout()
    device(cell, BOX, nwell=True)
    ring(cell, BOX, "nsdm", "vdd")
    result = guard_ring(*save(tmp_path, library, [group("m3", "pmos", "vdd", BOX)]))
    assert passed(result), result.stdout + result.stderr


def test_ring_in_placed_subcell_passes(tmp_path):
    library, top = new_layout()
    child = library.new_cell("ring_vss")
    ring(child, BOX, "psdm")
    top.add(gdstk.Reference(child, (10, 0)))
    top.add(gdstk.Label("vss", (12, 4.25), layer=68, texttype=5))
    device(top, NEXT_BOX)
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", NEXT_BOX)]))
    assert passed(result), result.stdout + result.stderr


def test_ring_with_gap_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss", gap=True)
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert failed(result), result.stdout
    assert "m1 nmos vss: no closed P+ ring" in result.stdout


@pytest.mark.parametrize("kind, implant, nwell, expected", [
    ("nmos", "nsdm", False, "no closed P+ ring"),
    ("pmos", "psdm", True, "no closed N+ ring"),
    ("pmos", "nsdm", False, "not all of it is N+ tap inside nwell"),
])
def test_wrong_ring_type_fails(tmp_path, kind, implant, nwell, expected):
    library, cell = new_layout()
    device(cell, BOX, nwell=nwell)
    ring(cell, BOX, implant, "vss")
    result = guard_ring(*save(tmp_path, library, [group("m1", kind, "vss", BOX)]))
    assert failed(result), result.stdout
    assert expected in result.stdout


@pytest.mark.parametrize("box", [FAR_BOX, (3.0, 0.0, 6.0, 3.0)])
def test_group_outside_ring_fails(tmp_path, box):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vss")
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", box)]))
    assert failed(result), result.stdout
    assert "no closed tap ring encloses it" in result.stdout


def test_ring_on_wrong_net_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm", "vdd")
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert failed(result), result.stdout
    assert "P+ ring is not on vss (found a ring on vdd)" in result.stdout


def test_unlabelled_ring_fails(tmp_path):
    library, cell = new_layout()
    device(cell, BOX)
    ring(cell, BOX, "psdm")
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert failed(result), result.stdout
    assert "no net label" in result.stdout


def source_on_ring(cell, gate):
    """A device whose source is tied in li1 to the ring and whose drain is labelled out."""
    device(cell, BOX)
    if gate:
        rect(cell, "poly", 1.8, -0.2, 2.2, 3.2)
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
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert passed(result), result.stdout + result.stderr


def test_ring_joined_to_a_drain_through_bare_diffusion_fails(tmp_path):
    library, cell = new_layout()
    source_on_ring(cell, gate=False)
    ring(cell, BOX, "psdm", "vss")
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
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
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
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

def transistor(cell, box):
    x0, y0, x1, y1 = box
    rect(cell, "diff", *box)
    middle = (x0 + x1) / 2
    rect(cell, "poly", middle - 0.25, y0 - 0.13, middle + 0.25, y1 + 0.13)


def test_gate_inside_the_declared_group_passes(tmp_path):
    library, cell = new_layout()
    transistor(cell, (1.0, 0.5, 3.0, 2.5))
    ring(cell, BOX, "psdm", "vss")
    assert passed(guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)])))


@pytest.mark.parametrize("stray", [
    FAR_BOX,               # outside every ring
    (3.0, 0.5, 5.0, 2.5),  # inside the ring, across the declared box's edge
])
def test_gate_outside_every_group_fails(stray, tmp_path):
    library, cell = new_layout()
    transistor(cell, (1.0, 0.5, 3.0, 2.5))
    transistor(cell, stray)
    ring(cell, BOX, "psdm", "vss")
    result = guard_ring(*save(tmp_path, library, [group("m1", "nmos", "vss", BOX)]))
    assert not passed(result)
    assert "lies in no declared group" in result.stdout

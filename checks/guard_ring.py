#!/usr/bin/env python3
"""Guard-ring check of one arcgm cell against its rings.json sidecar."""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
SHAPES = ("tap", "psdm", "nsdm", "nwell", "diff", "poly", "licon", "li1", "mcon", "met1")

# Longest stretch of ring tap allowed without a contact, in um. A ring collects
# carriers only near its contacts. The generator places them at 0.34 um, so 1 um
# lets a dropped contact or two pass but not a ring tied down at a few spots.
CONTACT_PITCH = 1.0

# conductors and the cuts between them
CONDUCTORS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
CONNECTIONS = [
    ("diff", "licon"),
    ("tap", "licon"),
    ("poly", "licon"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
]
LABELS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
}

RING_TYPE = {"nmos": "P+", "pmos": "N+"}
RING_PLACE = {"P+": "P+ tap outside nwell", "N+": "N+ tap inside nwell"}
FIELDS = ("name", "kind", "net", "box")


class InputError(Exception):
    pass


def load_rings(rings_path):
    path = Path(rings_path)
    if not path.is_file():
        raise InputError(f"rings file not found: {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"rings file {path} is not readable JSON: {error}")

    if not isinstance(data, dict):
        raise InputError(f"rings file {path} must hold a JSON object")
    cell_name = data.get("cell")
    if not isinstance(cell_name, str) or not cell_name:
        raise InputError(f"rings file {path} names no cell")
    groups = data.get("groups")
    if not isinstance(groups, list) or not groups:
        raise InputError(f"rings file {path} declares no groups")
    return cell_name, groups


def group_errors(index, group):
    label = f"group {index}"
    if not isinstance(group, dict):
        return [f"{label}: not a JSON object"]
    if isinstance(group.get("name"), str) and group["name"]:
        label = f"group {index} ({group['name']})"

    errors = []
    for field in FIELDS:
        if field not in group:
            errors.append(f"{label}: missing field '{field}'")
    for field in ("name", "net"):
        value = group.get(field)
        if field in group and (not isinstance(value, str) or not value.strip()):
            errors.append(f"{label}: field '{field}' must be a non-empty string")
    if "kind" in group and group["kind"] not in RING_TYPE:
        errors.append(f"{label}: unknown kind {group['kind']!r}, expected nmos or pmos")
    if "box" in group:
        box = group["box"]
        numbers = isinstance(box, list) and len(box) == 4 and all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
            for v in box
        )
        if not numbers:
            errors.append(f"{label}: box must be four numbers [x0, y0, x1, y1] in um")
        elif not (box[0] < box[2] and box[1] < box[3]):
            errors.append(f"{label}: box {box} is empty or reversed")
    return errors


def load_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise InputError(f"cannot read GDS {path}: {error}")

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise InputError(f"cell '{cell_name}' not found in {path} (top cells: {tops})")

    # Flatten so every net, and its label, lives in the one cell being probed.
    cell.flatten(-1, True)
    return layout, cell


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def closed_rings(taps):
    rings = []
    for polygon in taps.each_merged():
        holes = [
            db.Polygon(list(polygon.each_point_hole(n)))
            for n in range(polygon.holes())
        ]
        if holes:
            rings.append((polygon, holes))
    return rings


def hole_around(ring, box):
    _, holes = ring
    for hole in holes:
        if (db.Region(box) - db.Region(hole)).is_empty():
            return hole
    return None


def encloses(ring, box):
    return hole_around(ring, box) is not None


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = round(sum(p.x for p in points) / len(points))
    y = round(sum(p.y for p in points) / len(points))
    return db.Point(x, y)


def first_piece(region):
    """The lowest, then leftmost, polygon, so reports do not hang on the order shapes were drawn in."""
    return min(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def where(polygon, dbu):
    point = inner_point(polygon).to_dtype(dbu)
    return f"({point.x:.3f}, {point.y:.3f}) um"


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {
        name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
        for name in CONDUCTORS
    }
    # A gate cuts its diffusion in two. Without the cut, a ring on the sources' net reaches the drains.
    layers["diff"] = layers["diff"] - layers["poly"]
    l2n.register(layers["diff"], "diff_cut")
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    for metal, texts in LABELS.items():
        for number, datatype in texts:
            text = l2n.make_text_layer(
                layout.layer(number, datatype), f"{metal}_label_{datatype}"
            )
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers["tap"]


def ring_labels(l2n, tap, ring):
    net = l2n.probe_net(tap, inner_point(ring[0]))
    if net is None or not net.name:
        return []
    # KLayout joins the labels of one net with commas.
    names = {}
    for name in net.name.split(","):
        names.setdefault(name.strip().lower(), name.strip())
    return sorted(names.values())


# gate type from implant and well

def gate_types(shapes):
    gates = shapes["diff"] & shapes["poly"]
    nmos = shapes["nsdm"] - shapes["psdm"] - shapes["nwell"]
    pmos = (shapes["psdm"] & shapes["nwell"]) - shapes["nsdm"]
    return {
        "nmos": gates.inside(nmos),
        "pmos": gates.inside(pmos),
        "unknown": gates.not_inside(nmos).not_inside(pmos),
    }


def type_error(head, kind, box, types, dbu):
    inside = {name: gates.overlapping(db.Region(box)) for name, gates in types.items()}
    found = [name for name, gates in inside.items() if not gates.is_empty()]
    if not found:
        return f"{head}: no gate in the group's box, the sidecar declares a group with nothing to guard"
    if found == [kind]:
        return None
    message = f"{head}: gates in the layout read as {' and '.join(found)} but the sidecar says {kind}"
    if "unknown" in found:
        message += f" (gate of unknown type at {where(first_piece(inside['unknown']), dbu)})"
    return message


def ungrouped_gates(gates, boxes, dbu):
    failures = []
    for gate in gates.each():
        if not any(gate.bbox().inside(box) for box in boxes):
            centre = gate.bbox().to_dtype(dbu).center()
            failures.append(f"gate at ({centre.x:.3f}, {centre.y:.3f}) um lies in no declared group")
    return failures


# ring contacts and metal

def uncovered(tap, contacts, dbu):
    reach = round(CONTACT_PITCH / 2 / dbu)
    left = tap - contacts.sized(reach)
    return None if left.is_empty() else first_piece(left)


def contact_error(ring, box, shapes, dbu):
    tap = db.Region(ring[0])
    licons = shapes["licon"].inside(tap)
    piece = uncovered(tap, licons, dbu)
    if piece:
        return f"goes more than {CONTACT_PITCH:g} um without a licon, first at {where(piece, dbu)}"

    li1 = shapes["li1"].interacting(licons)
    mcons = shapes["mcon"].inside(li1).inside(shapes["met1"])
    piece = uncovered(tap, mcons, dbu)
    if piece:
        return (f"goes more than {CONTACT_PITCH:g} um without an mcon from its li1 to met1, "
                f"first at {where(piece, dbu)}")

    if not any(encloses(loop, box) for loop in closed_rings(shapes["met1"] & tap)):
        return "has no met1 loop closed around the group"
    return None


def stray_error(ring, box, shapes, dbu):
    """Where the group's own diffusion or poly runs out of the ring's hole, if it does."""
    hole = db.Region(hole_around(ring, box))
    for layer in ("diff", "poly"):
        outside = shapes[layer].interacting(db.Region(box)).not_inside(hole)
        if not outside.is_empty():
            return f"{layer} at {where(first_piece(outside - hole), dbu)}"
    return None


# one group

def missing_ring(kind, rings, box):
    ring_type = RING_TYPE[kind]
    other_type = RING_TYPE["pmos" if kind == "nmos" else "nmos"]
    if any(encloses(ring, box) for ring in rings[other_type]):
        article = "an" if other_type == "N+" else "a"
        return f"only {article} {other_type} ring encloses it"
    if any(encloses(ring, box) for ring in rings["tap"]):
        return f"a closed tap ring encloses it, but not all of it is {RING_PLACE[ring_type]}"
    return "no closed tap ring encloses it"


def describe(labels):
    if not labels:
        return "with no net label"
    if len(labels) > 1:
        return "shorting " + " and ".join(labels)
    return f"on {labels[0]}"


def pick_ring(around, net, box, shapes, nets, dbu):
    """The label of the first ring on the net with all its contacts, else why no ring will do."""
    found, on_net, off_net = [], [], []
    for ring in around:
        labels = ring_labels(*nets, ring)
        # Contacts are judged on rings off the net too. A ring without licons has no label
        # either, and the missing licons are the cause worth reporting.
        problem = contact_error(ring, box, shapes, dbu)
        if len(labels) == 1 and labels[0].lower() == net.strip().lower():
            if not problem:
                return labels[0], []
            on_net.append(f"ring on {labels[0]} {problem}")
        else:
            found.append(f"a ring {describe(labels)}")
            if problem:
                off_net.append(f"ring {describe(labels)} {problem}")
    if on_net:
        return None, on_net[:1]
    return None, [f"ring is not on {net} (found {', '.join(found)})"] + off_net[:1]


def judge(group, rings, shapes, nets, dbu):
    name, kind, net = group["name"], group["kind"], group["net"]
    head = f"{name} {kind} {net}"
    ring_type = RING_TYPE[kind]
    box = db.DBox(*group["box"]).to_itype(dbu)

    failures = []
    mismatch = type_error(head, kind, box, shapes["types"], dbu)
    if mismatch:
        failures.append(mismatch)

    # innermost ring first
    around = [ring for ring in rings[ring_type] if encloses(ring, box)]
    around.sort(key=lambda ring: ring[0].bbox().area())
    if not around:
        reason = missing_ring(kind, rings, box)
        return None, failures + [f"{head}: no closed {ring_type} ring around the group ({reason})"]

    for ring in around:
        stray = stray_error(ring, box, shapes, dbu)
        if stray:
            failures.append(f"{head}: {stray} lies outside the hole of the {ring_type} ring")
            break

    label, problems = pick_ring(around, net, box, shapes, nets, dbu)
    failures += [f"{head}: {ring_type} {problem}" for problem in problems]
    if failures:
        return None, failures
    return f"{head}: inside {ring_type} ring on {label}", []


def inspect(gds_path, rings_path):
    cell_name, groups = load_rings(rings_path)
    failures = []
    valid = []
    for index, group in enumerate(groups):
        errors = group_errors(index, group)
        failures.extend(errors)
        if not errors:
            valid.append(group)

    layout, cell = load_cell(gds_path, cell_name)
    shapes = {name: region(layout, cell, LAYERS[name]) for name in SHAPES}
    shapes["types"] = gate_types(shapes)
    taps, psdm, nsdm, nwell = (shapes[name] for name in ("tap", "psdm", "nsdm", "nwell"))
    rings = {
        "P+": closed_rings(((taps & psdm) - nsdm) - nwell),
        "N+": closed_rings(((taps & nsdm) - psdm) & nwell),
        "tap": closed_rings(taps),
    }
    nets = extract(layout, cell)

    # a gate left out of every declared group would never be judged
    boxes = [db.DBox(*group["box"]).to_itype(layout.dbu) for group in valid]
    failures.extend(ungrouped_gates(shapes["diff"] & shapes["poly"], boxes, layout.dbu))

    passes = []
    for group in valid:
        passed, failed = judge(group, rings, shapes, nets, layout.dbu)
        if passed:
            passes.append(passed)
        failures.extend(failed)
    return passes, failures


def check(gds_path, rings_path):
    return run(gds_path, rings_path)[1]


def run(gds_path, rings_path):
    try:
        return inspect(gds_path, rings_path)
    except InputError as error:
        return [], [str(error)]
    except Exception as error:
        return [], [f"error checking {gds_path} against {rings_path}: "
                    f"{type(error).__name__}: {error}"]


def main(argv):
    if len(argv) != 3:
        print("usage: guard_ring.py GDS RINGS_JSON", file=sys.stderr)
        print("guard_ring: FAIL")
        return 2
    passes, failures = run(argv[1], argv[2])
    for line in passes + failures:
        print(line)
    if failures or not passes:
        print("guard_ring: FAIL")
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

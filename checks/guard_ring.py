#!/usr/bin/env python3
"""Guard-ring check of one arcgm cell against its rings.json sidecar."""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)

# conductors and the cuts between them
CONDUCTORS = {
    "diff": (65, 20),
    "tap": TAP,
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
}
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


def encloses(ring, box):
    _, holes = ring
    return any((db.Region(box) - db.Region(hole)).is_empty() for hole in holes)


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = round(sum(p.x for p in points) / len(points))
    y = round(sum(p.y for p in points) / len(points))
    return db.Point(x, y)


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {
        name: l2n.make_polygon_layer(layout.layer(*layer), name)
        for name, layer in CONDUCTORS.items()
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


def judge(group, rings, l2n, tap, dbu):
    name, kind, net = group["name"], group["kind"], group["net"]
    head = f"{name} {kind} {net}"
    ring_type = RING_TYPE[kind]
    other_type = RING_TYPE["pmos" if kind == "nmos" else "nmos"]
    box = db.DBox(*group["box"]).to_itype(dbu)

    around = [ring for ring in rings[ring_type] if encloses(ring, box)]
    if not around:
        if any(encloses(ring, box) for ring in rings[other_type]):
            reason = f"only an {other_type} ring encloses it"
        elif any(encloses(ring, box) for ring in rings["tap"]):
            reason = f"a closed tap ring encloses it, but not all of it is {RING_PLACE[ring_type]}"
        else:
            reason = "no closed tap ring encloses it"
        return None, f"{head}: no closed {ring_type} ring around the group ({reason})"

    found = []
    for ring in around:
        labels = ring_labels(l2n, tap, ring)
        if len(labels) == 1 and labels[0].lower() == net.strip().lower():
            return f"{head}: inside {ring_type} ring on {labels[0]}", None
        if not labels:
            found.append("a ring with no net label")
        elif len(labels) > 1:
            found.append("a ring shorting " + " and ".join(labels))
        else:
            found.append(f"a ring on {labels[0]}")
    return None, f"{head}: {ring_type} ring is not on {net} (found {', '.join(found)})"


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
    taps = region(layout, cell, TAP)
    psdm = region(layout, cell, PSDM)
    nsdm = region(layout, cell, NSDM)
    nwell = region(layout, cell, NWELL)
    rings = {
        "P+": closed_rings(((taps & psdm) - nsdm) - nwell),
        "N+": closed_rings(((taps & nsdm) - psdm) & nwell),
        "tap": closed_rings(taps),
    }
    l2n, tap = extract(layout, cell)

    # a gate left out of every declared group would never be judged
    boxes = [db.DBox(*group["box"]).to_itype(layout.dbu) for group in valid]
    gates = region(layout, cell, DIFF) & region(layout, cell, POLY)
    for gate in gates.each():
        if not any(gate.bbox().inside(box) for box in boxes):
            where = gate.bbox().to_dtype(layout.dbu).center()
            failures.append(f"gate at ({where.x:.3f}, {where.y:.3f}) um lies in no declared group")

    passes = []
    for group in valid:
        passed, failed = judge(group, rings, l2n, tap, layout.dbu)
        if passed:
            passes.append(passed)
        else:
            failures.append(failed)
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

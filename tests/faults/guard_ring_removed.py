# Deliberate test bug: deletes the P+ guard ring of input_pair (every shape outside the device group
# that the generator declares), leaving the devices in bare substrate. Run with $PYTHON_EXE on a copy.
import json
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/input_pair.gds"
rings = path[: -len(".gds")] + ".rings.json"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
x0, y0, x1, y1 = json.load(open(rings))["groups"][0]["box"]
group = db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)

removed = 0
for index in layout.layer_indexes():
    doomed = [shape for shape in top.shapes(index).each() if not shape.bbox().overlaps(group)]
    for shape in doomed:
        top.shapes(index).erase(shape)
    removed += len(doomed)
if not removed:
    sys.exit(f"{path}: no ring shape found outside the device group")
layout.write(path)
print(f"deleted {removed} ring shapes")

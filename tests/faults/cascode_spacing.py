# Deliberate test bug: moves one gate finger of ncascode_array 0.1 um towards its drain column,
# so that the finger sits under the contact-to-gate spacing. Run with $PYTHON_EXE on a copy of the build.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ncascode_array.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = layout.layer(66, 20)
diff = layout.layer(65, 20)

diffusion = db.Region(top.begin_shapes_rec(diff)).merged()
fingers = [
    shape for shape in top.shapes(poly).each()
    if shape.is_box() and (diffusion & db.Region(shape.box)).area() > 0
]
fingers.sort(key=lambda shape: shape.box.left)
if len(fingers) < 3:
    sys.exit(f"{path}: found {len(fingers)} gate fingers, expected a row")

# the first finger is the left dummy, so move the first real one
target = fingers[1]
target.box = target.box.moved(int(0.1 / layout.dbu), 0)
layout.write(path)
print(f"moved the finger at x = {(target.box.left * layout.dbu - 0.1):.3f} um by 0.1 um")

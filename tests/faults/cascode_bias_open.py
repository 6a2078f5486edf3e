# Deliberate test bug: cuts the vcasn gate strap of ncascode_array in the gap between its first two
# diffusion islands, in poly, li1 and met2, so the first unit's gates float. Run with $PYTHON_EXE on a copy.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ncascode_array.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
diff = layout.layer(65, 20)

islands = sorted(db.Region(top.begin_shapes_rec(diff)).merged().each(), key=lambda polygon: polygon.bbox().left)
if len(islands) < 2:
    sys.exit(f"{path}: found {len(islands)} diffusion islands, expected at least two")
gap_left = islands[0].bbox().right
gap_right = islands[1].bbox().left
row_top = islands[0].bbox().top
margin = int(0.05 / layout.dbu)
cut = db.Region(db.Box(gap_left + margin, row_top, gap_right - margin, row_top + int(0.6 / layout.dbu)))

for number, datatype in ((66, 20), (67, 20), (69, 20)):
    index = layout.layer(number, datatype)
    shapes = top.shapes(index)
    kept = db.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
layout.write(path)
print(f"cut the gate strap between x = {gap_left * layout.dbu:.3f} and {gap_right * layout.dbu:.3f} um")

# Deliberate test bug: adds a dummy unit capacitor beside the cmfb_caps array, its top plate tied to its
# bottom plate and to nothing else, so it sits on a net reached only through capacitor plates. LVS drops a
# capacitor whose plates are shorted, so only the floating-net check sees it. Run with $PYTHON_EXE on a copy.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmfb_caps.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
units = [shape.bbox() for shape in top.shapes(layout.layer(89, 44)).each()]
if not units:
    sys.exit(f"{path}: no capm shape to copy a unit from")


def um(value):
    return round(value / layout.dbu)


# one unit 3 um right of the cell, met3 0.14 um past the plate, and a via3 tab that ties met4 to met3
side = units[0].width()
x0, y0 = top.bbox().right + um(3.0), top.bbox().center().y - side // 2
plate = db.Box(x0, y0, x0 + side, y0 + side)
top.shapes(layout.layer(89, 44)).insert(plate)
top.shapes(layout.layer(70, 20)).insert(plate.enlarged(um(0.14), um(0.14)))
top.shapes(layout.layer(71, 20)).insert(plate)
centre = plate.center()
top.shapes(layout.layer(70, 44)).insert(db.Box(centre.x - um(0.1), centre.y - um(0.1), centre.x + um(0.1), centre.y + um(0.1)))
tab = db.Box(plate.right, centre.y - um(0.19), plate.right + um(0.43), centre.y + um(0.19))
top.shapes(layout.layer(70, 20)).insert(tab)
top.shapes(layout.layer(71, 20)).insert(tab)
cut = db.Box(plate.right + um(0.14), centre.y - um(0.1), plate.right + um(0.34), centre.y + um(0.1))
top.shapes(layout.layer(70, 44)).insert(cut)
layout.write(path)
print(f"added a floating dummy unit at x = {x0 * layout.dbu:.3f} um, y = {y0 * layout.dbu:.3f} um")

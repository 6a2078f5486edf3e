# Deliberate test bug: bridges the top plate (capm) of a Cc unit on outp to the neighbouring one on outn
# in cmfb_caps, so the two outputs are shorted through the capacitor array. Run with $PYTHON_EXE on a copy.
# The nets come from the layout's own connectivity: a via3 on capm reaches the top plate, one off it met3.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmfb_caps.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
capm = l2n.make_polygon_layer(layout.layer(89, 44), "capm")
via3 = l2n.make_polygon_layer(layout.layer(70, 44), "via3")
met3 = l2n.make_polygon_layer(layout.layer(70, 20), "met3")
met4 = l2n.make_polygon_layer(layout.layer(71, 20), "met4")
label = l2n.make_text_layer(layout.layer(71, 5), "met4_label")
on_plate = via3 & capm
off_plate = via3 - capm
l2n.register(on_plate, "via3_on_capm")
l2n.register(off_plate, "via3_on_met3")
for layer in (capm, met3, met4, on_plate, off_plate):
    l2n.connect(layer)
l2n.connect(capm, on_plate)
l2n.connect(on_plate, met4)
l2n.connect(met3, off_plate)
l2n.connect(off_plate, met4)
l2n.connect(met4, label)
l2n.extract_netlist()

plates = {"outp": [], "outn": []}
for shape in top.shapes(layout.layer(89, 44)).each():
    box = shape.bbox()
    net = l2n.probe_net(capm, box.center())
    if net is not None and net.name in plates:
        plates[net.name].append(box)

pairs = [
    (abs(a.center().x - b.center().x), a, b)
    for a in plates["outp"]
    for b in plates["outn"]
    if a.bottom == b.bottom and a.top == b.top
]
if not pairs:
    sys.exit(f"{path}: no top plate on outp beside one on outn")
_, left, right = min(pairs, key=lambda pair: (pair[0], pair[1].left))
if left.left > right.left:
    left, right = right, left
bridge = db.Box(left.right, left.bottom, right.left, left.top)
top.shapes(layout.layer(89, 44)).insert(bridge)
layout.write(path)
dbu = layout.dbu
print(f"bridged the top plates at x = {left.center().x * dbu:.3f} and {right.center().x * dbu:.3f} um, "
      f"y = {left.center().y * dbu:.3f} um")

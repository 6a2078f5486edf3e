# Hand-written first estimate from the plan's starting values, which was the committed sizing file
# until `arcgm size` wrote it. Tests whose figures follow from particular sizes read this one.
# Widths and lengths in um. A device's finger width is w / fingers.

[operating_point]
vdd = 1.8
vicm = 0.9
vocm = 1.05
tail_current_ua = 64

# one side of the stack; the other side is its mirror
[device.m1]
role = "input pair"
model = "nfet_01v8_lvt"
w = 24.0
l = 1.0
fingers = 8

[device.m2]
role = "nmos cascode"
model = "nfet_01v8"
w = 12.0
l = 0.5
fingers = 4

[device.m3]
role = "pmos cascode"
model = "pfet_01v8"
w = 24.0
l = 0.5
fingers = 8

[device.m4]
role = "pmos load"
model = "pfet_01v8"
w = 24.0
l = 1.0
fingers = 8

[device.m5]
role = "tail"
model = "nfet_01v8"
w = 24.0
l = 1.0
fingers = 8

# CMFB capacitors on cap_mim_m3_1, each a whole number of one square unit.
# Cs is half of Cc, so a phase 2 moves a third of the common-mode error onto Cc
# and the step that each clock puts on the outputs stays small. Phase 2 also
# hangs Cs on each output, and 25 fF is 5 percent of the 0.5 pF load.
[capacitors]
unit = 2.35    # um, side of the unit top plate, 12.5 fF at the typical corner
cc = 50.0      # fF, each output to cmfb
cs = 25.0      # fF, switched between vcm/vbref and the output/cmfb

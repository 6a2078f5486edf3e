# Bad generator input, for tests: the first sizing estimate with no [device.m2] table.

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

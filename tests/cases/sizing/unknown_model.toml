# Bad generator input, for tests: the first sizing estimate with M1 on a model that the generator does not draw.

[operating_point]
vdd = 1.8
vicm = 0.9
vocm = 1.05
tail_current_ua = 64

# one side of the stack; the other side is its mirror
[device.m1]
role = "input pair"
model = "nokit_nfet"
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

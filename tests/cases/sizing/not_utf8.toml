# Bad generator input, for tests: a width written with a byte that is not UTF-8.

[device.m1]
model = "nfet_01v8_lvt"
w = 24.0 # µm
l = 1.0
fingers = 8

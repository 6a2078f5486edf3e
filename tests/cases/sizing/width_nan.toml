# Bad generator input, for tests: the width of M1 given as nan, which TOML allows.

[device.m1]
model = "nfet_01v8_lvt"
w = nan
l = 1.0
fingers = 8

# Bad generator input, for tests: the length of M1 given as inf, which TOML allows.

[device.m1]
model = "nfet_01v8_lvt"
w = 24.0
l = inf
fingers = 8

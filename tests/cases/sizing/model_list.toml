# Bad generator input, for tests: the model of M1 given as a list.

[device.m1]
model = ["nfet_01v8_lvt"]
w = 24.0
l = 1.0
fingers = 8

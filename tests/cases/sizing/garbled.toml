# Bad generator input, for tests: a table header that is never closed.
[device.m1
model = "nfet_01v8_lvt"

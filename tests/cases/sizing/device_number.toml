# Bad generator input, for tests: the device table given as a number.

device = 5

# Bad generator input, for tests: the capacitor table given as a number.

capacitors = 5

# Bad generator input, for tests: the entry of M1 given as a number instead of a table.

[device]
m1 = 5

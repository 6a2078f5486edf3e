# Capacitor unit on the 5 nm grid but not on 10 nm, so the centre of a plate would be off the grid.

[capacitors]
unit = 2.345
cc = 49.8002
cs = 24.9001

# Test input for the footprint's hand calculation: M2 at 12/0.5 um in four 3 um fingers.
# It stays fixed when the design's own sizing file changes.

[device.m2]
role = "nmos cascode"
model = "nfet_01v8"
w = 12.0
l = 0.5
fingers = 4

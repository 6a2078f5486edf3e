# The CMFB switch and clock devices as the sizing file will hold them, for the cmfb_switches tests.
# Widths and lengths in um. A device's finger width is w / fingers.

[device.switch_n]
role = "NMOS of every transmission gate"
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[device.switch_p]
role = "PMOS of every transmission gate"
model = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1

[device.clock_n]
role = "NMOS of the two clock inverters"
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[device.clock_p]
role = "PMOS of the two clock inverters"
model = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1

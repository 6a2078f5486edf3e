# Bad generator input, for tests: the bias devices of the committed sizing with the tail at 2 um fingers,
# under the 2.55 um that the six tracks over the mirror row need.

[device.m5]
role = "tail"
model = "nfet_01v8"
w = 34.0
l = 2.0
fingers = 17

[device.reference]
role = "reference diode on ibias"
model = "nfet_01v8"
w = 3.0
l = 2.0
fingers = 1

[device.casp_sink]
role = "sink of the vcasp branch"
model = "nfet_01v8"
w = 3.0
l = 2.0
fingers = 1

[device.bref_sink]
role = "sink of the vbref branch"
model = "nfet_01v8"
w = 3.0
l = 2.0
fingers = 1

[device.casn_sink]
role = "sink of the vcasn mirror branch"
model = "nfet_01v8"
w = 3.0
l = 2.0
fingers = 1

[device.casp_diode]
role = "diode that makes vcasp"
model = "pfet_01v8"
w = 3.0
l = 3.0
fingers = 1

[device.casn_source]
role = "source of the vcasn branch, gate on vcasnref"
model = "pfet_01v8"
w = 3.0
l = 1.0
fingers = 1

[device.casn_mirror]
role = "diode that makes vcasnref for casn_source"
model = "pfet_01v8"
w = 3.0
l = 1.0
fingers = 1

[device.casn_diode]
role = "replica that makes vcasn, source on the tail node"
model = "nfet_01v8"
w = 12.0
l = 4.0
fingers = 4
series = true

[device.bref_cascode]
role = "replica of the PMOS cascode, gate on vcasp"
model = "pfet_01v8"
w = 6.0
l = 0.5
fingers = 2

[device.bref_load]
role = "replica of the load, gate and cascode drain on vbref"
model = "pfet_01v8"
w = 9.0
l = 1.0
fingers = 3

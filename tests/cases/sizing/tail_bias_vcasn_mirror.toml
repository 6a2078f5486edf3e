# Generator input for tests: the bias devices of the committed sizing at 4530174, with casn_source at 0.5 um
# mirroring a diode of its own, casn_mirror on vcasnref, which casn_sink feeds from the ibias mirror.

[device.m5]
role = "tail"
model = "nfet_01v8"
w = 63.0
l = 2.0
fingers = 21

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
l = 4.0
fingers = 1

[device.casn_source]
role = "source of the vcasn branch, gate on vcasnref"
model = "pfet_01v8"
w = 3.0
l = 0.5
fingers = 1

[device.casn_mirror]
role = "diode that makes vcasnref for casn_source"
model = "pfet_01v8"
w = 3.0
l = 0.5
fingers = 1

[device.casn_diode]
role = "replica that makes vcasn, source on the tail node"
model = "nfet_01v8"
w = 21.0
l = 3.0
fingers = 7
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
w = 3.0
l = 0.5
fingers = 1

* sizing test: one side of the sized stack, M1 to M4 at one kit instance per finger
* The tail node is an ideal source, so it is also AC ground. A servo sets M4's gate so that the
* output sits at vocm; its inductor opens and its capacitor grounds the gate at 1 Hz.
.lib "{library}" {corner}
.temp {temperature}
.option seed=1

vdd vdd 0 {vdd}
vg g 0 dc {vicm} ac 1
vtail tail 0 {tail}
vcasn casn 0 {vcasn}
vcasp casp 0 {vcasp}
bservo servo 0 v = {vbref} + 1000 * (v(out) - {vocm})
lservo servo bref 1e9
cservo bref 0 1e9
{fingers}

.control
op
print v(x) v(y) v(out) v(bref) i(vtail)
ac lin 1 1 1
let gain = vdb(out)
print gain
.endc
.end

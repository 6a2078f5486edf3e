* lookup table test: one device at the bias that a lookup gave, by .op and .ac
.lib "{library}" {corner}
.temp {temperature}

vg g 0 dc {vg} ac 1
vd d 0 {vd}
vb b 0 {vb}
xdut d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1

.control
op
print @m.xdut.msky130_fd_pr__{device}[id] @m.xdut.msky130_fd_pr__{device}[gm] @m.xdut.msky130_fd_pr__{device}[gds]
ac dec 50 1e6 1e12
let cgg = -imag(i(vg)) / (2 * pi * real(frequency))
print cgg[0]
let gain = abs(i(vd)) / abs(i(vg))
meas ac ft when gain=1
.endc
.end

* lookup table test: one device with its gate held, swept in VDS
.lib "{library}" {corner}
.temp {temperature}

vg g 0 {vg}
vd d 0 0
vb b 0 {vb}
xdut d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1

.control
set filetype=binary
save v(d) @m.xdut.msky130_fd_pr__{device}[gm] @m.xdut.msky130_fd_pr__{device}[gds]
dc vd {start} {stop} {step}
write sweep.raw
.endc
.end

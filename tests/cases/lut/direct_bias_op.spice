* lookup table test: one device at the bias that at_current gave, by .op
.lib "{library}" {corner}
.temp {temperature}

vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
xdut d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1

.control
op
print @m.xdut.msky130_fd_pr__{device}[id] @m.xdut.msky130_fd_pr__{device}[gm] @m.xdut.msky130_fd_pr__{device}[gds]
.endc
.end

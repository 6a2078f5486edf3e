* lookup table test: a deck that names a subcircuit nobody defines
vg g 0 0.8
vd d 0 0.9
x0 d g 0 0 nosuchdevice w=3 l=1
.control
op
write sweep.raw
.endc
.end

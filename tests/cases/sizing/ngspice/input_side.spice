* sizing test: one side of the input pair as sized, gate at vicm, drain at node x, its current out of the source
.lib "{library}" {corner}
.temp {temperature}

vg g 0 {vicm}
vd d 0 {drain}
isrc s 0 {current}
{fingers}

.control
op
print v(s)
{prints}
.endc
.end

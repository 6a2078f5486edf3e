* lookup table test: a deck whose control section asks for a vector that is not there
vd d 0 0.9
r0 d 0 1k
.control
op
print v(nosuchnode)
write sweep.raw
.endc
.end

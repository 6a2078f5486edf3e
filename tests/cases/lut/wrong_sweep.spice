* lookup table test: a deck that runs cleanly but sweeps nothing the table needs
vd d 0 0.9
r0 d 0 1k
.control
set filetype=binary
op
write sweep.raw
.endc
.end

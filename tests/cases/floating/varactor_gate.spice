* the gate of a kit varactor on a net of its own
.subckt caps outp cmfb vss
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 top vss vss sky130_fd_pr__cap_var_lvt w=1 l=1
.ends caps

* an element of a kind that the check does not read
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Q0 outp cmfb 0 npn
.ends caps

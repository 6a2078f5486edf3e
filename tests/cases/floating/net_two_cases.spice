* one net written in two cases, which ngspice reads as one
.subckt caps outp cmfb
X0 TOP cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
R0 top outp 10
.ends caps

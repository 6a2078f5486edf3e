* a plate on a net whose name holds a dollar sign, part of the name to ngspice
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 cmfb top$1 sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

* the cell defined twice, the second time in capitals
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps
.SUBCKT CAPS outp cmfb
X1 dmy dmy sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ENDS CAPS

* a plate on ground written in capitals
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 GND cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

* a parameter on the .subckt line with spaces around the equals sign, named like a floating net
.subckt caps outp cmfb dmy = 1
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 dmy dmy sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

* a shorted dummy with an inline comment after a semicolon
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 dmy dmy sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35 ; dummy
.ends caps

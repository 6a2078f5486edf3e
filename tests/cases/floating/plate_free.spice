* one Cc top plate cut from outp, coupled to it only through wiring
.subckt caps outp outn cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 net_4_01_8_16_m4 cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 net_4_01_8_16_m4 outp 3.1e-17
.ends caps

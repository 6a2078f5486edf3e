* the dummy's plates tied to each other and to nothing else
.subckt caps outp outn cmfb vss
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 net_26_75_1_775_m3 net_26_75_1_775_m3 sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 cmfb outp 2.7e-15
Cw1 net_26_75_1_775_m3 outn 1.2e-17
.ends caps

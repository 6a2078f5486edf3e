* telescopic_ota cut down, which already has a net of the name that the probe gives the gates
.subckt telescopic_ota vdd outp
X0 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
X1 outp cmfb_gate sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends telescopic_ota

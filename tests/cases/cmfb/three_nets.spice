* telescopic_ota cut down, with a load that lost its bulk
.subckt telescopic_ota vdd outp
X0 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
X1 x3_yp cmfb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
X2 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends telescopic_ota

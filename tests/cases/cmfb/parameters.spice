* loads that take a parameter, which the probe can't write out
.subckt loads out cmfb vdd width=3
XM4_0 y cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.5
.ends loads
.subckt telescopic_ota vdd outp
Xloads outp cmfb vdd loads width=3
X1 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends telescopic_ota

* telescopic_ota cut down, with a bipolar device that the probe does not read
.subckt telescopic_ota vdd outp
X0 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
Q0 outp cmfb vdd npn
.ends telescopic_ota

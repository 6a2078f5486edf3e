* telescopic_ota cut down, with a wiring capacitance that is not a number
.subckt telescopic_ota vdd outp
X0 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
C0 cmfb outp two.6f
.ends telescopic_ota

* a gate on a net that .global ties outside the cell
.global vb
.subckt load out vdd
X0 out vb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
R0 out 0 1k
.ends load

* gate of a load on a net that only a capacitor reaches, and a drain that has a DC path
.subckt load out vdd
X0 mid ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
X1 ctl out sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 out mid sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
R0 mid out 1k
.ends load

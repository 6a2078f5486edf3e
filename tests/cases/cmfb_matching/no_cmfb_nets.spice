* nets of another cell
.subckt other a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 a b 1e-16
.ends other

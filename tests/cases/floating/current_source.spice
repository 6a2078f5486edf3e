* a net fed only by a current source and a plate
.subckt cell out
I0 out top 1u
X1 top out sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends cell

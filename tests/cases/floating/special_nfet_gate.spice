* the gate of a kit special transistor on a net that only a plate reaches
.subckt cell out vss
X0 out ctl vss vss sky130_fd_pr__special_nfet_latch w=0.42 l=0.15
X1 ctl out sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends cell

* the gate of a kit ESD transistor on a net that only a plate reaches
.subckt cell out vss
X0 out ctl vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 w=20 l=0.55
X1 ctl out sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends cell

* a plate of a kit metal-finger capacitor on a net of its own
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 top cmfb sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5
.ends caps

* a capacitor written with three nets
.subckt caps outp outn cmfb
X0 outp outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

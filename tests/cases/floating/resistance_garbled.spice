* a plate tied to a port through a resistor of ten ohm
.subckt caps outp cmfb
X0 top cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
R0 top outp ten
.ends caps

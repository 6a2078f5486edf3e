* two inner nets joined by a resistor, each otherwise reached only by plates
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 top cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
R0 top mid 10
X2 mid cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

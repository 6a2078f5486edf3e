* the cell closed by an .ends of another name, with a shorted dummy after it
.subckt caps outp cmfb
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends other
X1 dmy dmy sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends caps

* two Cc units, a dummy on vss, wiring capacitance as Magic writes it
.subckt caps outp outn cmfb vss
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 cmfb outp 2.7e-15
Cw1 outn 0 1.1e-15
.ends caps

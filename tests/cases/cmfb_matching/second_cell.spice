* two cells in one file
.subckt cmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X3 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 cmfb outp 2.5e-16
.ends cmfb_caps
.subckt cmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom
X0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X3 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends cmfb_caps

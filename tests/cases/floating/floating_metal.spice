* a met4 island with no device, as signoff extract writes it, tied down only by its 1e15 ohm resistor
.subckt cmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom
X0 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X4 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X8 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw4 cmfb net_10_4_2_6_m4 2.503e-17
Cw20 csp_top net_10_4_2_6_m4 1.265e-17
Cw24 net_10_4_2_6_m4 outn 1.246e-17
Cw25 net_10_4_2_6_m4 outp 8.744e-17
Cw26 net_10_4_2_6_m4 untied_substrate 3.167e-17
Rfloat0 net_10_4_2_6_m4 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cmfb_caps

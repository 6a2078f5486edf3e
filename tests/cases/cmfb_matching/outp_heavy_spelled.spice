* outp_heavy written in lower and upper case and indented
.SUBCKT CMFB_CAPS OUTP OUTN CMFB CSP_TOP CSP_BOTTOM CSN_TOP CSN_BOTTOM
  x0 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
  x1 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
  x2 csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
  x3 csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
  CW0 CMFB OUTP 2.5E-16
.ENDS

* telescopic_ota cut down, with cmfb on capacitors and switch channels only
.subckt telescopic_ota vdd vss inp inn outp outn ibias vcm ph1 ph2
X0 x3_yp vbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X1 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 csp_bottom ph2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 cmfb outp 2.687e-15
.ends telescopic_ota

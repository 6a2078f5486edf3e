* telescopic_ota cut down, flat with the wire resistance of cmfb, so its gates sit on pieces of the net
.subckt telescopic_ota vdd vss inp inn outp outn ibias vcm ph1 ph2
X0 x3_yp cmfb__2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X1 vdd cmfb__3 x3_yn vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X2 outp vcasp x3_yp vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X3 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X4 csp_bottom ph2 cmfb__1 vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
R0 cmfb cmfb__1 12.4
R1 cmfb__1 cmfb__2 30.5
R2 cmfb__1 cmfb__3 31.2
C0 cmfb__2 vdd 3.1e-15
C1 cmfb outp 2.687e-15
.ends telescopic_ota

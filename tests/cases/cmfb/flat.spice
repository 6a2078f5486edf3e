* telescopic_ota, cut down to a few fingers of each kind, flat as Magic extracts the routed layout
.subckt telescopic_ota vdd vss inp inn outp outn ibias vcm ph1 ph2
X0 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X1 x3_yp vcasp outp vdd sky130_fd_pr__pfet_01v8 ad=0.855 pd=6.57 as=0.42 ps=3.28 w=3 l=0.5
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.855 pd=6.57 as=10.11 ps=78.74 w=3 l=0.5
X3 vdd cmfb x3_yn vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X4 outn vcasp x3_yn vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X5 outp vcasn xp vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.855 ps=6.57 w=3 l=0.5
X6 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=1
X7 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X8 outn cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X9 csp_bottom ph2 cmfb vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X10 cmfb x6_ph2b csp_bottom vdd sky130_fd_pr__pfet_01v8 ad=0.2352 pd=2.24 as=0.2352 ps=2.24 w=0.84 l=0.15
X11 x3_yp cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
C0 cmfb outp 2.687e-15
C1 cmfb outn 2.627e-15
C2 cmfb vdd 7.91219e-15
C3 cmfb x3_yp 1.51216e-15
C4 untied_substrate vdd 4.61617e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends telescopic_ota

* telescopic_ota cut down, with the CMFB net named by its cell because the top carries no label
.subckt telescopic_ota vdd vss inp inn outp outn ibias vcm ph1 ph2
X0 x3_yp x3_cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X1 x3_yp vcasp outp vdd sky130_fd_pr__pfet_01v8 ad=0.855 pd=6.57 as=0.42 ps=3.28 w=3 l=0.5
X2 outp x3_cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends telescopic_ota

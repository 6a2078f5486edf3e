* a load whose gate falls on a continuation line, with comments between and after
.subckt telescopic_ota vdd outp cmfb_out
X0 yp
* the gate comes next
+ cmfb vdd vdd sky130_fd_pr__pfet_01v8
+ w=3 l=0.5 ; one finger
X1 outp cmfb sky130_fd_pr__cap_mim_m3_1 l = 2.35 w = 2.35
X2 outp vcasp yp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 $ the cascode
.ends telescopic_ota

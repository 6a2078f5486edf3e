* a dummy transistor with gate, drain and source on a net of their own, as Magic extracts it; LVS drops it
.subckt input_pair inp inn xp xn tail vss
X0 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.855 pd=6.57 as=11.82 ps=91.88 w=3 l=1
X1 tail inp xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=1
X2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=1
X4 net_17_585_3_6 net_17_585_3_6 net_17_585_3_6 vss sky130_fd_pr__nfet_01v8 ad=0.27625 pd=2.15 as=0.5525 ps=4.3 w=0.65 l=0.15
Cw0 inp net_17_585_3_6 1.2e-17
.ends input_pair

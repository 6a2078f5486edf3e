* an element over continuation lines, a comment, a resistor path and ground
.subckt caps outp cmfb
X0 top
+ cmfb sky130_fd_pr__cap_mim_m3_1
+ l=2.35 w=2.35
* a comment between elements
R0 top outp 10
X1 0 0 sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
C0 cmfb 0 1f
.ends caps

* small, a cut-down cell as signoff extract writes it
.subckt small xp outp vcasn vss
X0 outp vcasn xp vss sky130_fd_pr__nfet_01v8 pd=3.28 as=0.855 ps=6.57 w=3 l=0.5
X1 xp xp xp vss sky130_fd_pr__nfet_01v8 ad=0.855 pd=6.57 as=1.71 ps=13.14 w=3 l=0.5
X2 xp vcasn outp vss sky130_fd_pr__nfet_01v8 ad=0.855 pd=6.57 as=0.42 ps=3.28 w=3 l=0.5
Cw0 outp xp 1.2e-15
Cw1 vss xp 0.5f
Cw2 xp vcasn 3e-16
Rfloat0 untied_substrate 0 1e15
.ends small

* a shorted dummy through a call of a unit subcircuit that holds one capacitor
.subckt unit a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends unit
.subckt caps outp cmfb
X1 outp cmfb unit
X2 dmy dmy unit
.ends caps

* the two-pole amplifier with its second stage turned over, so the feedback of the loop bench is positive
.param vicm=0.9 vocm=1.05 phase=1

* first stage
G1p n1p 0 inp 0 10u
G1n n1n 0 inn 0 10u
R1p n1p 0 1meg
R1n n1n 0 1meg
C1p n1p 0 1p
C1n n1n 0 1p
Rx n1p n1n 1meg

* second stage inverting, so each output follows its own input and the loop feeds back positively
G2p outp 0 n1p 0 1m
G2n outn 0 n1n 0 1m
R2p outp 0 20k
R2n outn 0 20k
C2p outp 0 {phase == 1 ? 0.2e-12 : 0.05e-12}
C2n outn 0 {phase == 1 ? 0.2e-12 : 0.05e-12}
Cx outp outn 0.1p

* input load
Rinp inp 0 50k
Rinn inn 0 50k
Cinp inp 0 0.2p
Cinn inn 0 0.2p

* differential DC loop: each output back to the input on its own side (outp to inp), shifted by vicm - vocm, through
* 1 GH, so the outputs balance at DC (or sit at vshiftp + vshiftn apart) and the loop is open at AC; vid drives the inputs through 1 F
Bfbp fbp 0 V=v(outp)+vicm-vocm
Bfbn fbn 0 V=v(outn)+vicm-vocm
Vshiftp fbp shiftp dc 0
Vshiftn shiftn fbn dc 0
Lfbp shiftp inp 1G
Lfbn shiftn inn 1G
Vicm icm 0 {vicm}
Vid vid 0 dc 0 ac 1
Eacp acp icm vid 0 0.5
Eacn acn icm vid 0 -0.5
Cacp inp acp 1
Cacn inn acn 1

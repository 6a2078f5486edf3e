* telescopic_ota with its reference current drawn from vdd, vcm and 0.5 pF on each output
Iref vdd ibias {ibias}
Vcm vcm 0 {vocm}
Xdut vdd 0 inp inn outp outn ibias vcm ph1 ph2 telescopic_ota
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

* supply and one clock phase held static
.param phase=1
Vdd vdd 0 {vdd}
Vph1 ph1 0 {phase == 1 ? vdd : 0}
Vph2 ph2 0 {phase == 2 ? vdd : 0}

* cmfb has no DC path in a static phase, so a servo sets the output common mode to vcm through
* an inductor that is a short at DC and open at every frequency that the benches look at
Bservo servo 0 V=v(xdut.vbref)+1e3*((v(outp)+v(outn))/2-v(vcm))
Lservo servo xdut.cmfb 1G
.nodeset v(outp)={vocm} v(outn)={vocm} v(xdut.cmfb)={0.4*vdd}

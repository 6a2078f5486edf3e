* the loads two levels down, and a capacitor cell whose cmfb port reaches no gate
.subckt half out cmfb vdd
XM4_0 y cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM3_0 out bias y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
Cy y 0 1f
.ends half
.subckt loads outp outn gate vdd
Xleft outp gate vdd half
Xright outn gate vdd half
.ends loads
.subckt caps outp outn cmfb
XC0 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XC1 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
.ends caps
.subckt telescopic_ota vdd outp outn
Xloads outp outn cmfb vdd loads
Xcaps outp outn cmfb caps
.ends telescopic_ota

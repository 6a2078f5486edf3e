* noise table test: the three devices at L 4 um in strong inversion, operating point and noise parameters
.lib "{library}" tt
.temp 27

vgn gn 0 {vg_n_lvt}
vgs gs 0 {vg_n}
vgp gp 0 {vg_p}
vdn dn 0 {vd}
vdp dp 0 {vd_p}
xlvt dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length} nf=1
xsvt dn gs 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1
xpch dp gp 0 0 sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1

.control
op
print @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xsvt.msky130_fd_pr__nfet_01v8[id] @m.xsvt.msky130_fd_pr__nfet_01v8[gm] @m.xsvt.msky130_fd_pr__nfet_01v8[gmbs] @m.xsvt.msky130_fd_pr__nfet_01v8[gds] @m.xsvt.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xpch.msky130_fd_pr__pfet_01v8[id] @m.xpch.msky130_fd_pr__pfet_01v8[gm] @m.xpch.msky130_fd_pr__pfet_01v8[gmbs] @m.xpch.msky130_fd_pr__pfet_01v8[gds] @m.xpch.msky130_fd_pr__pfet_01v8[vdsat]
showmod m.xlvt.msky130_fd_pr__nfet_01v8_lvt : rnoia rnoib
showmod m.xsvt.msky130_fd_pr__nfet_01v8 : rnoia rnoib
showmod m.xpch.msky130_fd_pr__pfet_01v8 : rnoia rnoib
.endc
.end

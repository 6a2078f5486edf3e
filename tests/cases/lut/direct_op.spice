* lookup table test: each device at one table point, by .op in its own deck
.lib "{library}" {corner}
.temp {temperature}

vgn gn 0 {vgs_n}
vdn dn 0 {vds_n}
vbn bn 0 {vb_n}
xlvt dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w={width} l={length} nf=1
xsvt dn gn 0 bn sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1

vgp gp 0 {vg_p}
vdp dp 0 {vd_p}
vbp bp 0 {vsb_p}
xpch dp gp 0 bp sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1

.control
op
print @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xsvt.msky130_fd_pr__nfet_01v8[id] @m.xsvt.msky130_fd_pr__nfet_01v8[gm] @m.xsvt.msky130_fd_pr__nfet_01v8[gds]
print @m.xpch.msky130_fd_pr__pfet_01v8[id] @m.xpch.msky130_fd_pr__pfet_01v8[gm] @m.xpch.msky130_fd_pr__pfet_01v8[gds]
.endc
.end

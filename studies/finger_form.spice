* One multi-finger instance against its fingers as separate instances, as Magic extracts them
* Run:  cd studies && ngspice -b finger_form.spice
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

vgn gn 0 0.8
vdn dn 0 0.9
vgp gp 0 -1.2
vdp dp 0 -0.9

* eight fingers of 3 um in one instance, W = 24 and nf = 8
xsvt_one  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
xlvt_one  dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=8
xpch_one  dp gp 0 0 sky130_fd_pr__pfet_01v8 w=24 l=1 nf=8

* one of the eight fingers on its own, W = 3 and nf = 1, as the extracted netlist and the tables have them
xsvt_unit dn gn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
xlvt_unit dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1
xpch_unit dp gp 0 0 sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1

.control
op
let svt = @m.xsvt_one.msky130_fd_pr__nfet_01v8[id] / (8 * @m.xsvt_unit.msky130_fd_pr__nfet_01v8[id])
let lvt = @m.xlvt_one.msky130_fd_pr__nfet_01v8_lvt[id] / (8 * @m.xlvt_unit.msky130_fd_pr__nfet_01v8_lvt[id])
let pch = @m.xpch_one.msky130_fd_pr__pfet_01v8[id] / (8 * @m.xpch_unit.msky130_fd_pr__pfet_01v8[id])
echo "drain current of one W=24 nf=8 instance over eight W=3 nf=1 fingers"
print svt lvt pch
.endc
.end

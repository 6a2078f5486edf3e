telescopic_ota supply current in each clock phase
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
alterparam phase=2
reset
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end

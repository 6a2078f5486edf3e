telescopic_ota input-referred offset of one mismatch sample
.param mc_mm_switch=1
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice

* feedback factor 1: each output straight back to the input on its own side (outp to inp), shifted by vicm - vocm,
* so the differential output is the input-referred offset times A/(1 + A)
Bfbp inp 0 V=v(outp)+vicm-vocm
Bfbn inn 0 V=v(outn)+vicm-vocm

* A sigma takes one value a sample, so only phase 1 is run. The capacitors are open at DC, and the
* two phases gave the same offset within 6 uV on all 30 samples at typical.
.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end

telescopic_ota slew rate and settled output common mode with running clocks, from a supply ramp
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice

* timing
* Phase 2 runs from 53 to 99.8 ns of each clock cycle. Both steps come 22 ns into a phase 2, and the
* output common mode is read 0.1 ns before a phase 2 starts to fall. A third of the common-mode
* error (Cs over Cs + Cc) goes in each cycle, so 30 cycles shrink the start-up error by more than
* 1e5, and cm_drift_mv gives the change over the last five of them.
.param tramp=200n tclock=100n tgap=3n tedge=0.2n thigh={tclock/2-tgap-2*tedge}
.param settle_cycles=30 tstep=100p vstep=0.8 vshift={vicm-vocm}
.param up_at={settle_cycles*tclock+75n} down_at={up_at+tclock} end_at={down_at+24n}
.param cm_at={settle_cycles*tclock-tedge-0.1n} cm_early_at={cm_at-5*tclock}
.csparam up_at={up_at}
.csparam down_at={down_at}
.csparam end_at={end_at}
.csparam cm_at={cm_at}
.csparam cm_early_at={cm_early_at}
.csparam ramp_end={tramp}
.csparam vocm_final={vocm}
.csparam ibias_final={ibias}
.csparam settle_guard=1n

* supply and clocks
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vph1 ph1 0 PULSE(0 {vdd} {tgap} {tedge} {tedge} {thigh} {tclock})
Vph2 ph2 0 PULSE(0 {vdd} {tclock/2+tgap} {tedge} {tedge} {thigh} {tclock})

* feedback factor 1 with the step in the level shifts, so outp - outn goes from -vstep/2 to
* +vstep/2 and back
Vfeedbackp inp outp PWL(0 0 {tramp} {vshift+vstep/4} {up_at} {vshift+vstep/4} {up_at+tstep} {vshift-vstep/4}
+ {down_at} {vshift-vstep/4} {down_at+tstep} {vshift+vstep/4})
Vfeedbackn inn outn PWL(0 0 {tramp} {vshift-vstep/4} {up_at} {vshift-vstep/4} {up_at+tstep} {vshift+vstep/4}
+ {down_at} {vshift+vstep/4} {down_at+tstep} {vshift-vstep/4})

.control
* dut.spice holds the reference current and vcm as DC sources, so we make them ramp up with the
* supply here, and with uic every capacitor starts empty
alter @iref[pwl] = [ 0 0 $&ramp_end $&ibias_final ]
alter @vcm[pwl] = [ 0 0 $&ramp_end $&vocm_final ]
tran 0.1n $&end_at 0 0.5n uic
let outd = outp - outn
set slew_waves = ( outd )
.endc
.include benches/step_slew.spice

.control
let sr_vus = slew_least_vus
echo "sr_vus = $&sr_vus"
set slew_waves = ( outp outn )
.endc
.include benches/step_slew.spice

.control
let sr_single_vus = slew_least_vus
echo "sr_single_vus = $&sr_single_vus"

* output common mode at the end of a phase 2
let outc = (outp + outn) / 2 - vcm
meas tran cm_late find outc at=$&cm_at
meas tran cm_early find outc at=$&cm_early_at
let cm_offset_mv = cm_late * 1e3
let cm_error_mv = abs(cm_offset_mv)
let cm_drift_mv = (cm_late - cm_early) * 1e3
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end

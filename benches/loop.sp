telescopic_ota phase margin of the differential loop gain with a feedback factor of 1 in each clock phase
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice

* feedback with level shift and probes
* Each probe carries half of a unit differential injection, in antiphase with the other, so the
* differences below are per unit of differential drive and the common mode is left alone.
Vshiftp returnp outp {vicm-vocm}
Vshiftn returnn outn {vicm-vocm}
Vprobep inp returnp dc 0 ac 0.5
Vproben inn returnn dc 0 ac 0.5 180
Iprobep 0 returnp dc 0 ac 0
Iproben 0 returnn dc 0 ac 0 180

.control
foreach phase 1 2
  alterparam phase=$phase
  reset

  * voltage injection
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  ac dec 100 1 10G
  let forward = v(inp) - v(inn)
  let back = v(returnp) - v(returnn)
  set voltage_run = $curplot

  * current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = 0.5
  ac dec 100 1 10G
  let into_inputs = i(vproben) - i(vprobep)

  * double injection
  let tv = -{$voltage_run}.back / {$voltage_run}.forward
  let ti = (1 - into_inputs) / into_inputs
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)

  * margin at the last unity crossing
  * A loop gain that is negative at 1 Hz is positive feedback. Its magnitude is then given a negative
  * sign, so the crossing is never found and the lines that use it void the run.
  let sense = 2 * (real(loop_gain[0]) gt 0) - 1
  let loop_magnitude = mag(loop_gain) * sense
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac ugf_hz when loop_magnitude=1 cross=last
  meas ac phase_at_ugf find loop_phase at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf_hz / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"

  * Both phases' plots go, so a failed analysis in phase 2 finds no vector of phase 1 to print.
  destroy all
end
.endc
.end

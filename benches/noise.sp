telescopic_ota input-referred differential noise at 1 MHz in each clock phase
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice

.control
foreach phase 1 2
  alterparam phase=$phase
  reset
  * ngspice measures no noise plot, so the sweep puts 1 MHz at index 1
  noise v(outp, outn) vid lin 3 0.5e6 1.5e6
  setplot previous
  let noise_hz = frequency[1]
  let vn_nv = inoise_spectrum[1] * 1e9
  echo "noise_hz = $&noise_hz"
  echo "vn_nv = $&vn_nv"
end
.endc
.end

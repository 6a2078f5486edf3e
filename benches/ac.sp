telescopic_ota open-loop differential gain and unity-gain frequency in each clock phase
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice

.control
foreach phase 1 2
  alterparam phase=$phase
  reset
  ac dec 50 1 10G
  let response = (v(outp) - v(outn)) / v(vid)
  meas ac gain_db find vdb(response) at=10
  meas ac gbw_hz when vdb(response)=0 cross=last
  let gbw_mhz = gbw_hz / 1e6
  echo "gbw_mhz = $&gbw_mhz"
end
.endc
.end

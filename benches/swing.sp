telescopic_ota differential output span with at least 60 dB of open-loop gain, in each clock phase
.include build/netlist/telescopic_ota.operating_point.spice
.include benches/dut.spice
.include benches/static_clocks.spice
.include benches/dc_loop.spice

.control
* the DC loop sets the differential output to target, and .ac reads the gain there; each side is
* stepped out 100 mV at a time until the gain drops under 60 dB, then the edge is halved down to 3 mV
let floor_db = 60
let coarse = 0.1
let limit = 1.8
foreach phase 1 2
  alterparam phase=$phase
  reset
  let edges = vector(2)
  let side = 0
  while side < 2
    let sign = 1 - 2 * side
    let inside = 0
    let outside = 0
    let target = coarse
    while outside = 0
      let half = sign * target / 2
      alter vshiftp dc = $&half
      alter vshiftn dc = $&half
      ac lin 1 10 10
      let response = (v(outp) - v(outn)) / v(vid)
      let gain_at = vdb(response)
      if gain_at >= floor_db
        let inside = target
        let target = target + coarse
      else
        let outside = target
      end
      if target > limit
        let outside = limit
      end
    end
    while outside - inside > 0.003
      let target = (inside + outside) / 2
      let half = sign * target / 2
      alter vshiftp dc = $&half
      alter vshiftn dc = $&half
      ac lin 1 10 10
      let response = (v(outp) - v(outn)) / v(vid)
      let gain_at = vdb(response)
      if gain_at >= floor_db
        let inside = target
      else
        let outside = target
      end
    end
    let edges[side] = inside
    let side = side + 1
  end
  let swing_vpp = edges[0] + edges[1]
  let swing_high_v = edges[0]
  let swing_low_v = -edges[1]
  echo "swing_high_v = $&swing_high_v"
  echo "swing_low_v = $&swing_low_v"
  echo "swing_vpp = $&swing_vpp"
end
.endc
.end

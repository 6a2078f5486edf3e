* slopes of the waves in slew_waves on the up step at up_at and the down step at down_at
* The deck has run the transient and set up_at, down_at, end_at and settle_guard beforehand. Each
* slope is signed in V/us, so a wave that rises on a step reads positive there. slew_least_vus is
* the smallest magnitude among all of them.
.control
let up_from_at = up_at - settle_guard
let down_from_at = down_at - settle_guard
let end_from_at = end_at - settle_guard
let slew_least_vus = 0
let slew_counted = 0
foreach wave $slew_waves
  meas tran level_before_up find {$wave} at=$&up_from_at
  meas tran level_before_down find {$wave} at=$&down_from_at
  meas tran level_at_end find {$wave} at=$&end_from_at

  * The window starts at 30 percent, because the input gates pass about a fifth of the step
  * straight to the outputs at the edge, before any slewing.
  let window_low = level_before_up + 0.3 * (level_before_down - level_before_up)
  let window_high = level_before_up + 0.7 * (level_before_down - level_before_up)
  meas tran crossing_low when {$wave}=$&window_low cross=1 from=$&up_at
  meas tran crossing_high when {$wave}=$&window_high cross=1 from=$&up_at
  let {$wave}_up_vus = (window_high - window_low) / (crossing_high - crossing_low) / 1e6

  let window_low = level_before_down + 0.3 * (level_at_end - level_before_down)
  let window_high = level_before_down + 0.7 * (level_at_end - level_before_down)
  meas tran crossing_low when {$wave}=$&window_low cross=1 from=$&down_at
  meas tran crossing_high when {$wave}=$&window_high cross=1 from=$&down_at
  let {$wave}_down_vus = (window_high - window_low) / (crossing_high - crossing_low) / 1e6

  let up_slope = {$wave}_up_vus
  let down_slope = {$wave}_down_vus
  echo "{$wave}_up_vus = $&up_slope"
  echo "{$wave}_down_vus = $&down_slope"

  * least magnitude so far
  if slew_counted = 0
    let slew_least_vus = abs(up_slope)
  end
  if abs(up_slope) < slew_least_vus
    let slew_least_vus = abs(up_slope)
  end
  if abs(down_slope) < slew_least_vus
    let slew_least_vus = abs(down_slope)
  end
  let slew_counted = slew_counted + 1
end
.endc

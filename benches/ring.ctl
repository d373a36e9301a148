*ng_script
* The caller leaves ring_signal in a transient plot that starts at rest before the step
* and gives the last fifth of the window to the settled response.

linearize ring_signal
let ring_points = length(ring_signal)
let ring_tail_start = floor(0.8*(ring_points - 1))
let ring_tail = ring_signal[ring_tail_start, ring_points - 1]
let ring_final = mean(ring_tail)
let ring_change = ring_final - ring_signal[0]
if ring_change = 0
  echo "Error: the step response does not move"
  quit 1
end

let ring_ratio = (vecmax(ring_tail) - vecmin(ring_tail))/abs(ring_change)
if ring_change > 0
  let ring_peak = vecmax(ring_signal)
else
  let ring_peak = vecmin(ring_signal)
end
let overshoot_pct = 100*(ring_peak - ring_final)/ring_change
print ring_ratio

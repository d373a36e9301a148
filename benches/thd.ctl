*ng_script
* ngspice's fourier looks at the last period alone, so this DFT takes all ten periods on exact bins.
* The caller leaves thd_signal in a transient plot of ten periods after tstart at 256 steps a period,
* and sets thd_frequency to the fundamental.

linearize thd_signal
let thd_steps = length(thd_signal) - 1
if thd_steps <> 2560
  echo "Error: the THD window holds $&thd_steps steps, not ten periods of 256"
  quit 1
end
let thd_period_steps = 1/((time[1] - time[0])*$thd_frequency)
if abs(thd_period_steps - 256) > 1e-3
  echo "Error: the THD step is 1/$&thd_period_steps of a period, not 1/256"
  quit 1
end

* harmonics 1 to 10
let thd_x = thd_signal[0,2559]
let thd_index = vector(2560)
let thd_power = 0
let thd_k = 1
while thd_k <= 10
  let thd_phase = 2*pi*thd_k*thd_index/256
  let thd_a = 2*mean(thd_x*cos(thd_phase))
  let thd_b = 2*mean(thd_x*sin(thd_phase))
  if thd_k = 1
    let thd_fundamental = sqrt(thd_a^2 + thd_b^2)
  else
    let thd_power = thd_power + thd_a^2 + thd_b^2
  end
  let thd_k = thd_k + 1
end

if thd_fundamental <= 0
  echo "Error: the THD signal has no fundamental"
  quit 1
end
let thd_pct = 100*sqrt(thd_power)/thd_fundamental
print thd_pct

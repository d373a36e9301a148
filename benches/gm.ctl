*ng_script
* gm sweep over vcm, stepped by vsweep in series with vcm

if $?gm_vin = 0
  set gm_vin = 10m
end
if $?gm_output = 0
  set gm_output = "i(vo2) - i(vo1)"
end

set sweep_source = vsweep
set sweep_range = "$gm_sweep"
alter vin dc = -$gm_vin
source benches/sweep.ctl
let gm_current = $gm_output
set gm_low_plot = $curplot
alter vin dc = $gm_vin
source benches/sweep.ctl
let gm_us = 1e6*($gm_output - {$gm_low_plot}.gm_current)/(2*$gm_vin)

if vecmin(gm_us) <= 0
  echo "Error: gm is zero or negative in the vcm sweep"
  quit 1
end

let gm_k = 0
while gm_k < length(gm_us)
  let gm_value = gm_us[gm_k]
  let gm_vcm = v(vcm)[gm_k]
  echo "gm_us = $&gm_value at vcm $&gm_vcm V"
  let gm_k = gm_k + 1
end
let gm_ratio = vecmax(gm_us)/vecmin(gm_us)
print gm_ratio

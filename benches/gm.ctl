*ng_script
* The caller names the vcm sweep in gm_sweep ("start stop step"), drives inp - inn from the source vin
* and holds out1 and out2 with vo1 and vo2. gm is the change of i(vo2) - i(vo1), the current that M1
* draws from out1 less the current that M2 draws from out2, per volt of inp - inn.

alter vin dc = -10m
dc vcm $gm_sweep
let gm_current = i(vo2) - i(vo1)
set gm_low_plot = $curplot
alter vin dc = 10m
dc vcm $gm_sweep
let gm_us = 1e6*(i(vo2) - i(vo1) - {$gm_low_plot}.gm_current)/20m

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

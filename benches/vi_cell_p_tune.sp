vi_cell_p gm tuning by IC at vcm = 0.4 V
.param vdd = 1.8
.param loop = 0.75u

vdd vdd 0 {vdd}
vcm vcm 0 0.4
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
* out1 and out2 at 0.15 V, the highest level that the P-side sensing inputs may hold
vo1 out1 0 0.15
vo2 out2 0 0.15
* gate lines of the P cell's loop at the loop current
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 inp inn vcm out1 out2 cgl skg pl vi_cell_p

.control
* gm at 3 uA
dc vin -10m 10m 20m
let gm_last = length(v(vin)) - 1
let gm_3u_us = 1e6*((i(vo2) - i(vo1))[gm_last] - (i(vo2) - i(vo1))[0])/(v(vin)[gm_last] - v(vin)[0])
set gm_3u_plot = $curplot

* gm at 30 uA, every line of the P cell at ten times its current
alter icgl dc = 7.5u
alter iskg dc = 7.5u
alter ipl dc = 7.5u
dc vin -10m 10m 20m
let gm_last = length(v(vin)) - 1
let gm_30u_us = 1e6*((i(vo2) - i(vo1))[gm_last] - (i(vo2) - i(vo1))[0])/(v(vin)[gm_last] - v(vin)[0])
let gm_3u_us = {$gm_3u_plot}.gm_3u_us

if not (gm_3u_us > 0)
  echo "Error: gm at IC = 3 uA is zero, negative or not a number"
  quit 1
end
if not (gm_30u_us > 0)
  echo "Error: gm at IC = 30 uA is zero, negative or not a number"
  quit 1
end

let tuning_ratio = gm_30u_us/gm_3u_us
print gm_3u_us
print gm_30u_us
print tuning_ratio
.endc
.end

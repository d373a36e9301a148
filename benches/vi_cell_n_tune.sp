vi_cell_n gm tuning by IC at vcm = 1.4 V
.param vdd = 1.8
.param loop_n = 0.5u
.param sense_n = 0.5u

vdd vdd 0 {vdd}
vcm vcm 0 1.4
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
ipgate pgate 0 2u
* gate lines of the N cell's loop
icgr cgr 0 {loop_n}
inl vdd nl {sense_n}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 inp inn vcm out1 out2 pgate cgr nl vi_cell_n

.control
* gm at 2 uA
alter ipgate dc = 2u
dc vin -10m 10m 20m
let gm_last = length(v(vin)) - 1
let gm_2u_us = 1e6*((i(vo2) - i(vo1))[gm_last] - (i(vo2) - i(vo1))[0])/(v(vin)[gm_last] - v(vin)[0])
set gm_2u_plot = $curplot

* gm at 20 uA, every line of the N cell at ten times its current
alter ipgate dc = 20u
alter icgr dc = 5u
alter inl dc = 5u
dc vin -10m 10m 20m
let gm_last = length(v(vin)) - 1
let gm_20u_us = 1e6*((i(vo2) - i(vo1))[gm_last] - (i(vo2) - i(vo1))[0])/(v(vin)[gm_last] - v(vin)[0])
let gm_2u_us = {$gm_2u_plot}.gm_2u_us

if not (gm_2u_us > 0)
  echo "Error: gm at IC = 2 uA is zero, negative or not a number"
  quit 1
end
if not (gm_20u_us > 0)
  echo "Error: gm at IC = 20 uA is zero, negative or not a number"
  quit 1
end

let tuning_ratio = gm_20u_us/gm_2u_us
print gm_2u_us
print gm_20u_us
print tuning_ratio
.endc
.end

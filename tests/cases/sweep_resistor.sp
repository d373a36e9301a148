staircase of benches/sweep.ctl on a 1 kOhm resistor
vsweep a 0 0
r1 a 0 1k

.control
set sweep_source = vsweep
set sweep_range = "0.1 1.73 0.02"
source $ROOT/benches/sweep.ctl
let sweep_levels = length(v(a))
let sweep_first = v(a)[0]
let sweep_last = v(a)[length(v(a)) - 1]
* the source's current against Ohm's law at every level, in A
let sweep_ohm_error = vecmax(abs(i(vsweep) + v(a)/1k))
let sweep_rise = vecmin(v(a)[1, length(v(a)) - 1] - v(a)[0, length(v(a)) - 2])
print sweep_levels sweep_first sweep_last sweep_ohm_error sweep_rise
.endc
.end

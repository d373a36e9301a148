staircase of benches/sweep.ctl on 1 kOhm and 1 nF in parallel
vsweep a 0 0
r1 a 0 1k
* a level read on a ramp or under ringing of the integration shows in the capacitor current
c1 a 0 1n

.control
set sweep_source = vsweep
set sweep_range = "0.1 1.73 0.02"
source $ROOT/benches/sweep.ctl
let staircase_levels = length(v(a))
let staircase_first = v(a)[0]
let staircase_last = v(a)[length(v(a)) - 1]
* the source's current against Ohm's law at every level, in A
let staircase_ohm_error = vecmax(abs(i(vsweep) + v(a)/1k))
let staircase_rise = vecmin(v(a)[1, length(v(a)) - 1] - v(a)[0, length(v(a)) - 2])
print staircase_levels staircase_first staircase_last staircase_ohm_error staircase_rise
.endc
.end

gm of the drawn cells behind ideal selectors over the common mode
* A design study, not a signed-off block: both cells, their four sensing inputs and bias_lines
* are the drawn parts, while the two maximum-current selectors and the output stage are
* behavioural sources. The line currents are ideal until the reference is drawn.
.include benches/gm_flatness.cir

.control
* supply current at zero input over vcm
alter vcm dc = 0
set sweep_source = vsweep
set sweep_range = "0.1 1.7 0.01"
source $ROOT/benches/sweep.ctl
let idd = -1e6*i(vdd)
let idd_ua = vecmax(idd)
print idd_ua
* vcm = 0.9 V is level 80
let idd_mid_ua = idd[80]
print idd_mid_ua

* gm: the change of the current out of the pin per volt of inp - inn between -5 and +5 mV
set gm_sweep = "0.1 1.7 0.01"
set gm_vin = 5m
set gm_output = "i(vout)"
source $ROOT/benches/gm.ctl
let gm_mid_us = gm_us[80]
print gm_mid_us

* THD at 0.4 Vpp, 10 kHz, low where the P path carries the signal and high where the N path
* carries it; the middle, where the selectors hand over, runs in benches/gm_flatness_cases.sp
set thd_frequency = 10k
alter vin dc = 0
alter @vin[sin] = [ 0 0.2 10k ]
alter vcm dc = 0.3
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_low_pct = thd_pct
print thd_low_pct
alter vcm dc = 1.5
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_high_pct = thd_pct
print thd_high_pct
.endc
.end

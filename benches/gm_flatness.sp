gm of the drawn cells behind ideal selectors over the common mode
* A design study, not a signed-off block: both cells, their four sensing inputs and bias_lines
* are the drawn parts, while the two maximum-current selectors and the output stage are
* behavioural sources. The line currents are ideal until the reference is drawn.
.param vdd = 1.8
.param vcm = 0.9
.param ic_n = 2u
.param loop_n = 0.5u
.param sense_n = 0.5u
.param sense_p = 0.75u
.param loop = 0.75u
.param gain = 8

vdd vdd 0 {vdd}
vcm vcm_dc 0 {vcm}
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5

* gate lines
ipgate pgate 0 {ic_n}
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
icgp vdd cgp {sense_p}
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines

* cells and sensing inputs
xn vdd 0 inp inn vcm n1 n2 pgate cgr nl vi_cell_n
xp vdd 0 inp inn vcm p1 p2 cgl skg pl vi_cell_p
xsn1 vdd 0 n1 cgn nl cn1 ha1 hb1 current_sense_n
xsn2 vdd 0 n2 cgn nl cn2 ha2 hb2 current_sense_n
xsp1 vdd 0 p1 cgp pl cp11 cp12 current_sense_p
xsp2 vdd 0 p2 cgp pl cp21 cp22 current_sense_p

* selector inputs, held where node X of a selector holds them
vcn1 cn1 0 0.6
vcn2 cn2 0 0.6
vha1 ha1 0 0.6
vhb1 hb1 0 0.6
vha2 ha2 0 0.6
vhb2 hb2 0 0.6
vcp11 cp11 0 0.6
vcp12 cp12 0 1.2
vcp21 cp21 0 0.6
vcp22 cp22 0 1.2

* selector A takes out1 of the N cell with the hand-over copies against out2 of the P cell,
* selector B out2 of the N cell against out1 of the P cell; each value is the selected current
* g, the scale of the N inputs of both selectors against their P inputs
vgn gn 0 1
bsa sa 0 v = max(v(gn)*(i(vcn1) + i(vha1) + i(vha2)), -i(vcp21))
bsb sb 0 v = max(v(gn)*(i(vcn2) + i(vhb1) + i(vhb2)), -i(vcp11))
rsa sa 0 1meg
rsb sb 0 1meg

* output stage: sources gain times A into out and sinks gain times B there
bout 0 out i = {gain}*(v(sa) - v(sb))
vout out 0 0.9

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

* THD at 0.4 Vpp, 10 kHz, at three common modes: low where the P path carries the signal,
* middle where the selectors hand over and high where the N path carries it
set thd_frequency = 10k
alter vin dc = 0
alter @vin[sin] = [ 0 0.2 10k ]
alter vcm dc = 0.3
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_low_pct = thd_pct
print thd_low_pct
alter vcm dc = 0.9
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_middle_pct = thd_pct
print thd_middle_pct
alter vcm dc = 1.5
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_high_pct = thd_pct
print thd_high_pct

* THD at vcm = 0.9 V with the N inputs of both selectors scaled by g = 0.99 and 1.01
alter vcm dc = 0.9
alter vgn dc = 0.99
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_g_low_pct = thd_pct
print thd_g_low_pct
alter vgn dc = 1.01
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_g_high_pct = thd_pct
print thd_g_high_pct
alter vgn dc = 1
.endc
.end

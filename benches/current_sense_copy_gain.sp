incremental copy gain of the sensing inputs at codes 1 and 10 and over the swing at code 1
* Each input takes an ideal input current at its cell's standing output current, IC_N into
* current_sense_n and IC_P into current_sense_p, and bias_lines takes its line currents from
* ideal sources, all at the code's scale. The input currents are raised by 5 %, and at code 1
* also stepped from 0.3 to 2 times the standing current, the swing of an output at 0.4 Vpp. Each copy's
* change is divided by the input's change and by its finger ratio: 0.25 for each copy and
* 0.0625 for a hand-over copy, which carries half of its selector's hand-over current. The copies into node X of a
* selector are held at 0.6 V, those into a selector's output at 1.2 V.
.param vdd = 1.8
.param code = 1
.param step = 1
* currents at code 1, each source at the code's multiple
.param ic_n = 2u
.param ic_p = 3u
.param sense_n = 0.5u
.param sense_p = 0.75u
.param loop = 0.75u
.param loop_n = 0.5u

vdd vdd 0 {vdd}
ipgate pgate 0 {ic_n*code}
icgn cgn 0 {sense_n*code}
inl vdd nl {sense_n*code}
icgr cgr 0 {loop_n*code}
icgp vdd cgp {sense_p*code}
icgl vdd cgl {loop*code}
iskg vdd skg {loop*code}
ipl pl 0 {loop*code}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
* the N cell sinks its output current from the N-side input, the P cell sources it into the
* P-side input
iinn nin 0 {ic_n*code*step}
iinp vdd pin {ic_p*code*step}
xsn vdd 0 nin cgn nl ncopy nho1 nho2 current_sense_n
xsp vdd 0 pin cgp pl pcopy1 pcopy2 current_sense_p
vncopy ncopy 0 0.6
vnho1 nho1 0 0.6
vnho2 nho2 0 0.6
vpcopy1 pcopy1 0 0.6
vpcopy2 pcopy2 0 1.2

.control
* code 1, then code 10; each at the standing current and 5 % above it
op
let n0 = i(vncopy)
let h0 = i(vnho1)
let p10 = -i(vpcopy1)
let p20 = -i(vpcopy2)
let dn = @iinn[dc]*0.05
let dp = @iinp[dc]*0.05
alterparam step = 1.05
reset
op
let n_err_1 = 100*((i(vncopy) - op1.n0)/op1.dn/0.25 - 1)
let h_err_1 = 100*((i(vnho1) - op1.h0)/op1.dn/0.0625 - 1)
let p1_err_1 = 100*((-i(vpcopy1) - op1.p10)/op1.dp/0.25 - 1)
let p2_err_1 = 100*((-i(vpcopy2) - op1.p20)/op1.dp/0.25 - 1)
alterparam code = 10
alterparam step = 1
reset
op
let n0 = i(vncopy)
let h0 = i(vnho1)
let p10 = -i(vpcopy1)
let p20 = -i(vpcopy2)
let dn = @iinn[dc]*0.05
let dp = @iinp[dc]*0.05
alterparam step = 1.05
reset
op
let n_err_10 = 100*((i(vncopy) - op3.n0)/op3.dn/0.25 - 1)
let h_err_10 = 100*((i(vnho1) - op3.h0)/op3.dn/0.0625 - 1)
let p1_err_10 = 100*((-i(vpcopy1) - op3.p10)/op3.dp/0.25 - 1)
let p2_err_10 = 100*((-i(vpcopy2) - op3.p20)/op3.dp/0.25 - 1)
* code 1 over the swing of an output at 0.4 Vpp, from 0.3 to 2 times the standing current
alterparam code = 1
alterparam step = 0.3
reset
op
let n0 = i(vncopy)
let h0 = i(vnho1)
let p10 = -i(vpcopy1)
let p20 = -i(vpcopy2)
let dn = @iinn[dc]*(2/0.3 - 1)
let dp = @iinp[dc]*(2/0.3 - 1)
alterparam step = 2
reset
op
let n_err_swing = 100*((i(vncopy) - op5.n0)/op5.dn/0.25 - 1)
let h_err_swing = 100*((i(vnho1) - op5.h0)/op5.dn/0.0625 - 1)
let p1_err_swing = 100*((-i(vpcopy1) - op5.p10)/op5.dp/0.25 - 1)
let p2_err_swing = 100*((-i(vpcopy2) - op5.p20)/op5.dp/0.25 - 1)
print op2.n_err_1 op2.h_err_1 op2.p1_err_1 op2.p2_err_1
print op4.n_err_10 op4.h_err_10 op4.p1_err_10 op4.p2_err_10
print n_err_swing h_err_swing p1_err_swing p2_err_swing
* the worst error of each flavour over both codes and the swing, in per cent of the finger ratio
let n_copy_error_pct = max(max(abs(op2.n_err_1), abs(op4.n_err_10)), abs(n_err_swing))
let n_handover_error_pct = max(max(abs(op2.h_err_1), abs(op4.h_err_10)), abs(h_err_swing))
let p_copy_error_pct = max(max(max(abs(op2.p1_err_1), abs(op4.p1_err_10)), abs(p1_err_swing)), max(max(abs(op2.p2_err_1), abs(op4.p2_err_10)), abs(p2_err_swing)))
print n_copy_error_pct
print n_handover_error_pct
print p_copy_error_pct
.endc
.end

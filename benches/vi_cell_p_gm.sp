vi_cell_p gm and M3 current against common mode
.param vdd = 1.8
.param ic_p = 3u
.param loop = 0.75u
.csparam ic_p = {ic_p}
.csparam loop = {loop}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_dc 0 0.1
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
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
xdut vdd vss inp inn vcm out1 out2 cgl skg pl vi_cell_p

.control
* M3 current at vin = 0: the vss pin carries M15, which sinks M3 and the loop current of M14
alter vcm dc = 0
set sweep_source = vsweep
set sweep_range = "0.1 0.8 0.05"
source $ROOT/benches/sweep.ctl
let i3 = i(vss) - loop
let i3_deviation = abs(i3/ic_p - 1)
let i3_k = 0
while i3_k < length(i3)
  let i3_value = 1e6*i3[i3_k]
  let i3_vcm = v(vcm)[i3_k]
  echo "i3_ua = $&i3_value at vcm $&i3_vcm V"
  let i3_k = i3_k + 1
end
let i3_deviation_pct = 100*vecmax(i3_deviation)
print i3_deviation_pct

* gm: the change of i(vo2) - i(vo1), the current that M1 draws from out1 less that of M2,
* per volt of inp - inn between -10 and +10 mV
set gm_sweep = "0.1 0.8 0.05"
source $ROOT/benches/gm.ctl
.endc
.end

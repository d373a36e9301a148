P cell output current at the THD bench's peak, vcm = 0.3 V
* Hand-written for tests/converter.test, which adds the models and the netlists of vi_cell_p
* and bias_lines. The outputs are held at 0.12 V, where the P-side sensing inputs hold them,
* and vin is at the THD bench's peak of 0.2 V, 0.1 V a side. The smaller output current is
* the trough.
.param vdd = 1.8
.param loop = 0.75u

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.3
vin vin 0 0.2
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 0.12
vo2 out2 0 0.12
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd vss inp inn vcm out1 out2 cgl skg pl vi_cell_p

.control
op
let trough_ua = 1e6*min(abs(i(vo1)), abs(i(vo2)))
let peak_ua = 1e6*max(abs(i(vo1)), abs(i(vo2)))
print trough_ua
print peak_ua
.endc
.end

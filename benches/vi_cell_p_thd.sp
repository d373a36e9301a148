vi_cell_p THD at 0.4 Vpp differential and 10 kHz
.param vdd = 1.8
.param vcm = 0.3
.param loop = 0.75u

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 sin(0 0.2 10k)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 0.15
vo2 out2 0 0.15
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 inp inn vcm out1 out2 cgl skg pl vi_cell_p

.control
set thd_frequency = 10k
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vo2) - i(vo1)
source $ROOT/benches/thd.ctl
.endc
.end

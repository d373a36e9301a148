vi_cell_n THD at 0.4 Vpp differential and 10 kHz
.param vdd = 1.8
.param loop_n = 0.5u
.param sense_n = 0.5u
.param vcm = 1.3

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 sin(0 0.2 10k)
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
set thd_frequency = 10k
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vo2) - i(vo1)
source $ROOT/benches/thd.ctl
.endc
.end

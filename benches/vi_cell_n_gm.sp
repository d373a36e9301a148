vi_cell_n gm against common mode
.param vdd = 1.8
.param loop_n = 0.5u
.param sense_n = 0.5u

vdd vdd 0 {vdd}
vcm vcm_dc 0 1.2
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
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
* gm: the change of i(vo2) - i(vo1), the current that M1 draws from out1 less that of M2,
* per volt of inp - inn between -10 and +10 mV
set gm_sweep = "0.7 1.7 0.05"
alter vcm dc = 0
source $ROOT/benches/gm.ctl
.endc
.end

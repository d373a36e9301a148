vi_cell_n gm against common mode
.param vdd = 1.8

vdd vdd 0 {vdd}
vcm vcm 0 1.2
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
ipgate pgate 0 2u
xlines vdd 0 pgate cgn cgp cgl skg pl nl bias_lines
xdut vdd 0 inp inn vcm out1 out2 pgate vi_cell_n

.control
set gm_sweep = "0.7 1.7 0.05"
source $ROOT/benches/gm.ctl
.endc
.end

vi_cell_n supply current path by path at vin = 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include $ROOT/cells/vi_cell_n.spice
.include $ROOT/cells/bias_lines.spice
.param vdd = 1.8

vdd vdd 0 {vdd}
vcm vcm 0 1.2
vo1 out1 0 1.6
vo2 out2 0 1.6
ipgate pgate 0 4u
xlines vdd 0 pgate cgn cgp cgl skg pl nl bias_lines
xdut vdd 0 vcm vcm vcm out1 out2 pgate vi_cell_n

.control
op
let vdd_ua = -1e6*i(vdd)
let n_bias_diode_ua = 1e6*abs(@m.xlines.xm1.msky130_fd_pr__pfet_01v8[id])
let n_reference_ua = 1e6*abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id])
let n_follower_bias_ua = 1e6*abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8[id])
let n_follower_ua = 1e6*abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[id])
let n_input_ua = -1e6*(i(vo1) + i(vo2))
print vdd_ua n_bias_diode_ua n_reference_ua n_follower_bias_ua n_follower_ua n_input_ua
.endc
.end

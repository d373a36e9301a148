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
* gate lines of the loop at a quarter of IC; nl is fed from ground to keep its diode off the vdd pin
icgr cgr 0 1u
inl 0 nl 1u
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 vcm vcm vcm out1 out2 pgate cgr nl vi_cell_n

.control
op
let vdd_ua = -1e6*i(vdd)
let n_bias_diode_ua = 1e6*abs(@m.xlines.xm1.msky130_fd_pr__pfet_01v8[id])
let n_reference_ua = 1e6*abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
let n_loop_ua = 1e6*abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8[id])
let n_gate_line_ua = 1e6*abs(@m.xlines.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let n_input_ua = -1e6*(i(vo1) + i(vo2))
print vdd_ua n_bias_diode_ua n_reference_ua n_loop_ua n_gate_line_ua n_input_ua
.endc
.end

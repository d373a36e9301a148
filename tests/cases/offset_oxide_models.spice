* nfet_01v8_lvt with its oxide mismatch switched on, which the offset reader must refuse
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}

Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
+ deltox = {sw_mm_tox_lv*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {swx_vth+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model nlowvt_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
.ends sky130_fd_pr__nfet_01v8_lvt

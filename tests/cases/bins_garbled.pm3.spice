* model file whose one bin line has a bound that is not a number, which the bins reader must refuse
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 2.0.0e-06 wmin = 4.2e-07 wmax = 1.0e-4
+ level = 54.0

* model file whose one bin has lmax below lmin, which the bins reader must refuse
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1e-06 lmax = 5e-07 wmin = 4.2e-07 wmax = 1.0e-4
+ level = 54.0

* model file whose one .model card has no lmin, lmax, wmin and wmax line, which the bins reader must refuse
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ level = 54.0
+ version = 4.5

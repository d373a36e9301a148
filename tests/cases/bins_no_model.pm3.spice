* model file with no .model card, which the bins reader must refuse
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
.ends

* the kit's res_xhigh_po card cut down, with tc2 of the body left out
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 t1 reshead r = 1
rbody t1 t2 resbody r = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
rend2 t2 r1 reshead r = 1

.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tnom = 25

.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends sky130_fd_pr__res_xhigh_po

* a resistor card that holds res_high_po but not res_xhigh_po
.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {sw_sky130_fd_pr__res_high_po_rs*l/w}
.model resbody r tc1 = -1.47e-3 tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_high_po

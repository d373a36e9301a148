device model that the kit lacks
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 1
vg g 0 1
xm1 d g 0 0 sky130_fd_pr__nfet_nokit L=1 W=1

.control
op
let current = -i(vd)
print current
.endc
.end

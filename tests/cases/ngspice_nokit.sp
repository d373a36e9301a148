divider with the models of a kit that does not exist
.lib $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice tt
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out)/v(in)
print ratio
.endc
.end

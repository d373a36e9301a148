divider for the run checks
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out)/v(in)
print ratio
dc vin 0 1 0.1
wrdata divider.dat v(out)
.endc
.end

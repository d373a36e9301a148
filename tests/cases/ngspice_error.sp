divider whose control block names a vector that does not exist
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out)/v(in)
print ratio
let lost = v(nowhere)
.endc
.end

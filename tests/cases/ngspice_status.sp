divider that ends with exit status 2
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out)/v(in)
print ratio
quit 2
.endc
.end

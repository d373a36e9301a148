divider that prints a garbled ratio
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
echo "ratio = 0.5.0e-1"
.endc
.end

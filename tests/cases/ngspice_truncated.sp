divider whose data file is cut short
vin in 0 1
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out)/v(in)
print ratio
shell cp $ROOT/tests/cases/ngspice_short.dat divider.dat
.endc
.end

second-order stand-in for the step response
.param resistance = 500
.param gain = 1u

vstep in 0 pwl(0 0 100n 0 101n 1)
rseries in a {resistance}
lseries a b 10u
cshunt b 0 6.33p
gout out1 0 b 0 {gain}
vo1 out1 0 1.6

.control
tran 0.1n 1u 0 0.1n
let ring_signal = -i(vo1)
source $ROOT/benches/ring.ctl
print overshoot_pct
.endc
.end

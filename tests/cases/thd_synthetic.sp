synthetic signal for the THD computation
.param second = 0
.param third = 0.01

bsig sig 0 v = 0.2 + sin(2*pi*10e3*time) + {second}*sin(4*pi*10e3*time + 1) + {third}*sin(6*pi*10e3*time + 0.3)
rsig sig 0 1k

.control
set thd_frequency = 10k
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = v(sig)
source $ROOT/benches/thd.ctl
.endc
.end

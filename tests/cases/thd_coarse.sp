synthetic signal sampled at 128 steps a period
bsig sig 0 v = sin(2*pi*10e3*time) + 0.01*sin(6*pi*10e3*time)
rsig sig 0 1k

.control
set thd_frequency = 10k
tran 0.78125u 1.2m 0.2m 0.78125u
let thd_signal = v(sig)
source $ROOT/benches/thd.ctl
.endc
.end

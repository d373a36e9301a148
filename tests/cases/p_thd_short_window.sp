stand-in for the P triple THD bench whose THD window holds five periods
.param vdd = 1.8
.param vcm = 0.3
.param ic_p = 3u

bsig sig 0 v = sin(2*pi*10e3*time) + 0.01*sin(6*pi*10e3*time)
rsig sig 0 1k
id3 0 d3 {ic_p}
rd3 d3 0 1k

.control
set thd_frequency = 10k
tran 0.390625u 0.7m 0.2m 0.390625u
let i3_ua = 1e6*mean(v(d3))/1e3
let i3_deviation_pct = 0
print i3_ua
print i3_deviation_pct
let thd_signal = v(sig)
source $ROOT/benches/thd.ctl
.endc
.end

stand-in for the P triple THD bench that prints the M3 current but no THD
.param vdd = 1.8
.param vcm = 0.3
.param ic_p = 3u

id3 0 d3 {ic_p}
rd3 d3 0 1k

.control
op
let i3_ua = 1e6*v(d3)/1e3
let i3_deviation_pct = 0
print i3_ua
print i3_deviation_pct
.endc
.end

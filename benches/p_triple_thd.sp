P input triple THD at 0.4 Vpp differential and 10 kHz, ideal drain nodes and tail loop
* The tool runs this bench on the triple that it has just sized, before the loop devices, so only
* the input triple is simulated, and the tool writes the
* lines of XM1, XM2 and XM3 (drains out1, out2 and d3, gates inp, inn and vcm, source s, bodies as the topology of vi_cell_p puts them).
* The drain nodes are ideal. vo1 and vo2 hold out1 and out2 at 0.15 V, the highest level the P-side
* sensing inputs may hold, and vd3 holds d3 at 0.1 V and carries the M3 current.
* The tail loop is ideal too. A current source from vdd into s is set by an integrator of the M3 current
* error, so that M3 carries IC_P, in place of the common gate M13 and tail gate drive of the drawn cell.
.param vdd = 1.8
.param vcm = 0.3
.param ic_p = 3u
.csparam ic_p = {ic_p}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 sin(0 0.2 10k)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 0.15
vo2 out2 0 0.15
vd3 d3 0 0.1

* ideal tail loop
* ctrl is the tail current in uA. The time constant is near 10 ns, well inside the 0.39 us step, yet
* trapezoidal integration rang once it came near 1 ns, so the gain is kept here. The operating point
* leaves cloop open, which puts M3 at IC_P exactly before the sine starts.
bloop ctrl 0 i = 300*(i(vd3) - {ic_p})
cloop ctrl 0 1p
btail vdd s i = 1u*v(ctrl)
.nodeset v(ctrl) = {3*ic_p/1u}

.control
set thd_frequency = 10k
tran 0.390625u 1.2m 0.2m 0.390625u

* M3 current over the THD window
let i3_ua = 1e6*mean(i(vd3))
let i3_deviation_pct = 100*vecmax(abs(i(vd3)/ic_p - 1))
print i3_ua
print i3_deviation_pct

let thd_signal = i(vo1) - i(vo2)
source $ROOT/benches/thd.ctl
.endc
.end

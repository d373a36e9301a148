behavioural pair for the gm computation
.param gain = 47u
.param slope = 0.1

vcm vcm_dc 0 1.2
* zero outside benches/sweep.ctl, whose staircase it adds to vcm, as in the cell benches
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
b1 out1 0 i = 4u + 0.5*{gain}*(1 + {slope}*v(vcm))*v(inp, inn)
b2 out2 0 i = 4u - 0.5*{gain}*(1 + {slope}*v(vcm))*v(inp, inn)

.control
set gm_sweep = "0.7 1.7 0.05"
alter vcm dc = 0
source $ROOT/benches/gm.ctl
.endc
.end

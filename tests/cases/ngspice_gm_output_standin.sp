behavioural converter output for the gm computation at +-5 mV
.param gain = 48u
.param spread = 0.05

vcm vcm_dc 0 0.9
* zero outside benches/sweep.ctl, whose staircase it adds to vcm, as in the cell benches
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
* current out of the pin, with a cubic term that a +-10 mV step would read 1 % higher
bout 0 out i = {gain}*(1 + 0.1*v(vcm))*(v(inp, inn) + v(inp, inn)^3/(3*{spread}^2))
vout out 0 0.9

.control
set gm_sweep = "0.1 1.7 0.4"
set gm_vin = 5m
set gm_output = "i(vout)"
alter vcm dc = 0
source $ROOT/benches/gm.ctl
.endc
.end

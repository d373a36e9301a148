THD of the study gm_flatness at vcm = 0.9 V under mismatch
* one sample a run: the study's circuit with the THD at 0.4 Vpp and 10 kHz where both paths are on
.include benches/gm_flatness.cir

.control
set thd_frequency = 10k
alter @vin[sin] = [ 0 0.2 10k ]
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_mismatch_pct = thd_pct
print thd_mismatch_pct
.endc
.end

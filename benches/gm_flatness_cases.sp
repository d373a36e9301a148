THD of the study gm_flatness at vcm = 0.9 V, matched and with the selectors' inputs mismatched
* The study's circuit with the THD at 0.4 Vpp and 10 kHz where both paths are on: as drawn, with
* the N inputs of both selectors scaled by g against their P inputs, and with the P cell's input
* offset from the N cell's by 3 sigma of the offset between the cells either side of the balance
* point.
.include benches/gm_flatness.cir

.control
set thd_frequency = 10k
alter @vin[sin] = [ 0 0.2 10k ]

* as drawn, which is also the zero point of the balance sweep below
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_middle_pct = thd_pct
print thd_middle_pct
set balance_thd = ( $&thd_pct )

* g = 0.99 and 1.01
alter vgn dc = 0.99
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_g_low_pct = thd_pct
print thd_g_low_pct
alter vgn dc = 1.01
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_g_high_pct = thd_pct
print thd_g_high_pct
alter vgn dc = 1

* offset between the cells, 3 sigma from the sizing's Pelgrom count: the least THD over the P
* inputs' offset at 0, -1 and +1 sigma marks the balance point, and the two cases sit 3 sigma
* either side of it; each tran starts a plot of its own, so the numbers that outlive one are
* kept in variables
let offset_sigma = 14.58m/3
set offset_sigma = "$&offset_sigma"
foreach multiple -1 1
  let balance_offset = $multiple*$offset_sigma
  alter voffset dc = $&balance_offset
  tran 0.390625u 1.2m 0.2m 0.390625u
  let thd_signal = i(vout)
  source $ROOT/benches/thd.ctl
  set balance_thd = ( $balance_thd $&thd_pct )
end
let least_points = vector(3)
let least_points[1] = -$offset_sigma
let least_points[2] = $offset_sigma
let least_values = vector(3)
let balance_k = 0
foreach value $balance_thd
  let least_values[balance_k] = $value
  let balance_k = balance_k + 1
end
source $ROOT/benches/least.ctl
let balance_mv = 1e3*least_point
print balance_mv
let offset_case = least_point - 3*$offset_sigma
set offset_low = "$&offset_case"
let offset_case = least_point + 3*$offset_sigma
set offset_high = "$&offset_case"
alter voffset dc = $offset_low
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_offset_low_pct = thd_pct
print thd_offset_low_pct
alter voffset dc = $offset_high
tran 0.390625u 1.2m 0.2m 0.390625u
let thd_signal = i(vout)
source $ROOT/benches/thd.ctl
let thd_offset_high_pct = thd_pct
print thd_offset_high_pct
.endc
.end

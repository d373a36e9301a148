standing currents at the inputs of the selectors against common mode
* Both cells drive their four sensing inputs at vin = 0. Selector A takes the copy of out1 of
* the N cell with the hand-over copies M7 of both N-side inputs, against the first copy of
* out2 of the P cell; selector B takes out2 of the N cell and M8 of both N-side inputs against
* the first copy of out1 of the P cell. The copies are held at 0.6 V, where node X of a
* selector holds them, and the second P-side copies at 1.2 V.
.param vdd = 1.8
.param ic_n = 2u
.param loop_n = 0.5u
.param sense_n = 0.5u
.param sense_p = 0.75u
.param loop = 0.75u

vdd vdd 0 {vdd}
vcm vcm_dc 0 0.9
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
ipgate pgate 0 {ic_n}
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
icgp vdd cgp {sense_p}
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xn vdd 0 inp inn vcm n1 n2 pgate cgr nl vi_cell_n
xp vdd 0 inp inn vcm p1 p2 cgl skg pl vi_cell_p
xsn1 vdd 0 n1 cgn nl cn1 ha1 hb1 current_sense_n
xsn2 vdd 0 n2 cgn nl cn2 ha2 hb2 current_sense_n
xsp1 vdd 0 p1 cgp pl cp11 cp12 current_sense_p
xsp2 vdd 0 p2 cgp pl cp21 cp22 current_sense_p
vcn1 cn1 0 0.6
vcn2 cn2 0 0.6
vha1 ha1 0 0.6
vhb1 hb1 0 0.6
vha2 ha2 0 0.6
vhb2 hb2 0 0.6
vcp11 cp11 0 0.6
vcp12 cp12 0 1.2
vcp21 cp21 0 0.6
vcp22 cp22 0 1.2

.control
op
let vcm_top = v(vdd) - 0.1
alter vcm dc = 0
set sweep_source = vsweep
set sweep_range = "0.1 $&vcm_top 0.05"
source $ROOT/benches/sweep.ctl
* currents in uA: hand-over of each selector, N-side input with it, P-side input
let handover_a = 1e6*(i(vha1) + i(vha2))
let handover_b = 1e6*(i(vhb1) + i(vhb2))
let n_input_a = 1e6*i(vcn1) + handover_a
let n_input_b = 1e6*i(vcn2) + handover_b
let p_input_a = -1e6*i(vcp21)
let p_input_b = -1e6*i(vcp11)
print v(vcm) handover_a n_input_a p_input_a handover_b n_input_b p_input_b
* at vcm = 0.9 V (level 16), where both cells are on: the hand-over current and the gap between
* the two inputs of each selector, in per cent of the P-side input
let handover_ua = handover_a[16]
print handover_ua
let n_input_ua = n_input_a[16]
print n_input_ua
let p_input_ua = p_input_a[16]
print p_input_ua
let gap_a = 100*(n_input_a - p_input_a)/p_input_a
let gap_b = 100*(n_input_b - p_input_b)/p_input_b
let gap_a_pct = gap_a[16]
print gap_a_pct
let gap_b_pct = gap_b[16]
print gap_b_pct
let standing_gap_pct = max(abs(gap_a_pct), abs(gap_b_pct))
print standing_gap_pct
* at vcm = 0.3 V (level 4), where the N cell is off: the floor that the N-side input sets,
* under the P-side input by this margin in uA
let margin = p_input_a - n_input_a
let floor_margin_ua = margin[4]
print floor_margin_ua
.endc
.end

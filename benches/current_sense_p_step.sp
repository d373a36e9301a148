current_sense_p step response, driven by vi_cell_p
.param vdd = 1.8
.param loop = 0.75u
.param sense_p = 0.75u

vdd vdd 0 {vdd}
vcm vcm 0 0.45
vin vin 0 pwl(0 0 1u 0)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
icgl vdd cgl {loop}
iskg vdd skg pwl(0 0.75u 100n 0.75u 101n 0.825u)
ipl pl 0 {loop}
icgp vdd cgp {sense_p}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xcell vdd 0 inp inn vcm out1 out2 cgl skg pl vi_cell_p
xsense1 vdd 0 out1 cgp pl copy11 copy12 current_sense_p
xsense2 vdd 0 out2 cgp pl copy21 copy22 current_sense_p
* the copies into the selector held at mid-supply
vc11 copy11 0 0.9
vc12 copy12 0 0.9
vc21 copy21 0 0.9
vc22 copy22 0 0.9

.control
foreach common_mode 0.15 0.45 0.75
  alter vcm dc = $common_mode
  echo "vcm $common_mode V"

  * sink line and so IC_P stepped up by 10 %
  alter @iskg[pwl] = [ 0 0.75u 100n 0.75u 101n 0.825u ]
  alter @vin[pwl] = [ 0 0 1u 0 ]
  tran 0.1n 1u 0 0.1n
  set step_plot = $curplot
  let ring_signal = i(vc11) + i(vc21)
  source $ROOT/benches/ring.ctl
  print overshoot_pct
  * the same step seen at the second copies, each behind its own amplifier
  setplot $step_plot
  let ring_signal = i(vc12) + i(vc22)
  source $ROOT/benches/ring.ctl
  print overshoot_pct

  * 10 mV vin step
  alter @iskg[pwl] = [ 0 0.75u 1u 0.75u ]
  alter @vin[pwl] = [ 0 0 100n 0 101n 10m ]
  tran 0.1n 1u 0 0.1n
  set step_plot = $curplot
  let ring_signal = i(vc11)
  source $ROOT/benches/ring.ctl
  print overshoot_pct
  setplot $step_plot
  let ring_signal = i(vc12)
  source $ROOT/benches/ring.ctl
  print overshoot_pct
end
.endc
.end

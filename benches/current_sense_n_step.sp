current_sense_n step response, driven by vi_cell_n
.param vdd = 1.8
.param loop_n = 0.5u
.param sense_n = 0.5u

vdd vdd 0 {vdd}
vcm vcm 0 1.2
vin vin 0 pwl(0 0 1u 0)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
ipgate pgate 0 pwl(0 2u 100n 2u 101n 2.2u)
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xcell vdd 0 inp inn vcm out1 out2 pgate cgr nl vi_cell_n
xsense1 vdd 0 out1 cgn nl copy1 h11 h12 current_sense_n
xsense2 vdd 0 out2 cgn nl copy2 h21 h22 current_sense_n
* the copies into the selector held at mid-supply, the hand-over copies at node X of a selector
vc1 copy1 0 0.9
vc2 copy2 0 0.9
vh11 h11 0 0.6
vh12 h12 0 0.6
vh21 h21 0 0.6
vh22 h22 0 0.6

.control
foreach common_mode 0.8 1.2 1.65
  alter vcm dc = $common_mode
  echo "vcm $common_mode V"

  * IC stepped up by 10 %
  alter @ipgate[pwl] = [ 0 2u 100n 2u 101n 2.2u ]
  alter @vin[pwl] = [ 0 0 1u 0 ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = i(vc1) + i(vc2)
  source $ROOT/benches/ring.ctl
  print overshoot_pct

  * 10 mV vin step
  alter @ipgate[pwl] = [ 0 2u 1u 2u ]
  alter @vin[pwl] = [ 0 0 100n 0 101n 10m ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = i(vc1)
  source $ROOT/benches/ring.ctl
  print overshoot_pct
end
.endc
.end

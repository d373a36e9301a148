vi_cell_p step response of the tail loop
.param vdd = 1.8
.param loop = 0.75u

vdd vdd 0 {vdd}
vcm vcm_base 0 0.45
vstep vcm vcm_base pwl(0 0 1u 0)
vin vin 0 pwl(0 0 1u 0)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 0.15
vo2 out2 0 0.15
icgl vdd cgl {loop}
iskg vdd skg pwl(0 0.75u 100n 0.75u 101n 0.825u)
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 inp inn vcm out1 out2 cgl skg pl vi_cell_p

.control
foreach common_mode 0.15 0.45 0.75
  alter vcm dc = $common_mode
  echo "vcm $common_mode V"

  * tail loop, the sink line and so IC_P stepped up by 10 %
  alter @iskg[pwl] = [ 0 0.75u 100n 0.75u 101n 0.825u ]
  alter @vstep[pwl] = [ 0 0 1u 0 ]
  alter @vin[pwl] = [ 0 0 1u 0 ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = i(vo1) + i(vo2)
  source $ROOT/benches/ring.ctl
  print overshoot_pct

  * input path, 20 mV vcm and 10 mV vin steps
  alter @iskg[pwl] = [ 0 0.75u 1u 0.75u ]
  alter @vstep[pwl] = [ 0 0 100n 0 101n 20m ]
  alter @vin[pwl] = [ 0 0 100n 0 101n 10m ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = i(vo1)
  source $ROOT/benches/ring.ctl
end
.endc
.end

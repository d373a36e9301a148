vi_cell_n step response of the tail loop
.param vdd = 1.8

vdd vdd 0 {vdd}
vcm vcm_base 0 1.2
vstep vcm vcm_base pwl(0 0 1u 0)
vin vin 0 pwl(0 0 1u 0)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
ipgate pgate 0 pwl(0 2u 100n 2u 101n 2.2u)
xlines vdd 0 pgate cgn cgp cgl skg pl nl bias_lines
xdut vdd 0 inp inn vcm out1 out2 pgate vi_cell_n

.control
foreach common_mode 0.8 1.2 1.65
  alter vcm dc = $common_mode
  echo "vcm $common_mode V"

  * tail loop, IC stepped up by 10 %
  alter @ipgate[pwl] = [ 0 2u 100n 2u 101n 2.2u ]
  alter @vstep[pwl] = [ 0 0 1u 0 ]
  alter @vin[pwl] = [ 0 0 1u 0 ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = -i(vo1) - i(vo2)
  source $ROOT/benches/ring.ctl
  print overshoot_pct

  * input path, 20 mV vcm and 10 mV vin steps
  alter @ipgate[pwl] = [ 0 2u 1u 2u ]
  alter @vstep[pwl] = [ 0 0 100n 0 101n 20m ]
  alter @vin[pwl] = [ 0 0 100n 0 101n 10m ]
  tran 0.1n 1u 0 0.1n
  let ring_signal = -i(vo1)
  source $ROOT/benches/ring.ctl
end
.endc
.end

vi_cell_n step response of the tail loop
.param vdd = 1.8
.param loop_n = 0.5u
.param sense_n = 0.5u

vdd vdd 0 {vdd}
vcm vcm_base 0 1.2
vstep vcm vcm_base pwl(0 0 1u 0)
vin vin 0 pwl(0 0 1u 0)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
ipgate pgate 0 pwl(0 2u 100n 2u 101n 2.2u)
* gate lines of the N cell's loop
icgr cgr 0 {loop_n}
inl vdd nl {sense_n}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xdut vdd 0 inp inn vcm out1 out2 pgate cgr nl vi_cell_n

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

* tail loop at code 10, IC stepped up by 10 %
* At vcm 0.8 V the tail cannot carry three times 20 uA, so this step runs at the two upper levels alone.
alter icgr dc = 5u
alter inl dc = 5u
alter @ipgate[pwl] = [ 0 20u 100n 20u 101n 22u ]
alter @vstep[pwl] = [ 0 0 1u 0 ]
alter @vin[pwl] = [ 0 0 1u 0 ]
foreach common_mode 1.2 1.65
  alter vcm dc = $common_mode
  echo "code 10, vcm $common_mode V"
  tran 0.1n 1u 0 0.1n
  let ring_signal = -i(vo1) - i(vo2)
  source $ROOT/benches/ring.ctl
  print overshoot_pct
end
.endc
.end

vi_cell_n step response of the tail loop
.param vdd = 1.8

vdd vdd 0 {vdd}
vcm vcm_base 0 1.2
vstep vcm vcm_base pwl(0 0 100n 0 101n 20m)
vin vin 0 pwl(0 0 100n 0 101n 10m)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
vo1 out1 0 1.6
vo2 out2 0 1.6
ibias ibias 0 4u
xdut vdd 0 inp inn vcm out1 out2 ibias vi_cell_n

.control
foreach common_mode 0.8 1.2 1.65
  alter vcm dc = $common_mode
  tran 0.1n 1u 0 0.1n
  echo "vcm $common_mode V"
  let ring_signal = -i(vo1)
  source $ROOT/benches/ring.ctl
end
.endc
.end

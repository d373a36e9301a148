*ng_script
* dc sweep as a staircase in a transient

* Under ngbehavior=hsa ngspice solves every point of a dc sweep from the starting junction
* voltages, and the cells' loops then need gmin stepping at each point. Each level here lasts
* 200 us instead, a 25 us ramp and the settling after it, under Gear integration, because the
* trapezoidal rule leaves the capacitor currents ringing from one long step to the next.

* compose removes the vector when it cannot read the range, and an if whose condition names a
* missing vector takes the else branch, so the range is good only when both tests say so
let sweep_read = 0
compose sweep_values values $sweep_range
if length(sweep_values) = 3
  if sweep_values[2] > 0
    let sweep_read = 1
  end
end
if sweep_read = 0
  echo "Error: sweep_range $sweep_range is not three numbers, start stop step, with a positive step"
  quit 1
end
let sweep_start = sweep_values[0]
let sweep_step = sweep_values[2]
* the levels stop at the last one that does not pass stop, as dc does, with a millionth of a
* step allowed for rounding
let sweep_count = 1 + floor((sweep_values[1] - sweep_start)/sweep_step + 1e-6)
if sweep_count < 2
  echo "Error: sweep_range $sweep_range holds fewer than two levels"
  quit 1
end
let sweep_hold = 200u
let sweep_ramp = 25u

* pwl pairs: the first level from t = 0, with a corner 0.5 ns ahead of the first sample, then
* at the end of each hold a ramp to the next level
let sweep_pwl = vector(4*sweep_count + 2)
let sweep_pwl[1] = sweep_start
let sweep_pwl[2] = sweep_hold - 0.5n
let sweep_pwl[3] = sweep_start
let sweep_k = 0
while sweep_k < sweep_count - 1
  let sweep_pwl[4 + 4*sweep_k] = (sweep_k + 1)*sweep_hold
  let sweep_pwl[5 + 4*sweep_k] = sweep_start + sweep_k*sweep_step
  let sweep_pwl[6 + 4*sweep_k] = (sweep_k + 1)*sweep_hold + sweep_ramp
  let sweep_pwl[7 + 4*sweep_k] = sweep_start + (sweep_k + 1)*sweep_step
  let sweep_k = sweep_k + 1
end
let sweep_pwl[4*sweep_count] = sweep_count*sweep_hold
let sweep_pwl[4*sweep_count + 1] = sweep_start + (sweep_count - 1)*sweep_step

* the operating point takes the dc value, so it starts at the first level
alter $sweep_source dc = $&sweep_start
alter @{$sweep_source}[pwl] = sweep_pwl
let sweep_end = sweep_count*sweep_hold
* one sample 1 ns ahead of each ramp, where the run keeps the corner after it on the first level
let sweep_first = sweep_hold - 1n
* the option command leaves the integration method as it is, and the variable of the same name
* reaches the circuit at the next analysis
set method = gear
tran $&sweep_hold $&sweep_end $&sweep_first $&sweep_hold
set method = trap
linearize

alter $sweep_source dc = 0
alter @{$sweep_source}[pwl] = [ 0 0 ]

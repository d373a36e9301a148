least of three values through benches/least.ctl
r1 a 0 1k

.control
op
let least_values = vector(3)
let least_points = vector(3)
let least_values[0] = 3
let least_values[1] = 1
let least_values[2] = 2
let least_points[0] = -5
let least_points[1] = 0
let least_points[2] = 5
source $ROOT/benches/least.ctl
print least_point least_value
.endc
.end

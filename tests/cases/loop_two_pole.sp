two-pole stand-in loop, broken as the tail loop of vi_cell_n is
.param gain = 1000
.param sign = 1
.param first_pole = 10k
.param second_pole = 7.07meg
.param two_pi = 6.283185307179586

* inverting amplifier and two poles
eamp a 0 g7m 0 {-sign*gain}
rfirst a b 1k
cfirst b 0 {1/(two_pi*1k*first_pole)}
ebuffer c 0 b 0 1
rsecond c g7 1k
csecond g7 0 {1/(two_pi*1k*second_pole)}

* loop break
lbreak g7 g7m 1G
cbreak g7m inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 20 10 10g
let loop_gain = -v(g7)/v(g7m)
source $ROOT/benches/loop.ctl
.endc
.end

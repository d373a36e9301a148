options for the P-side and N-side copies: incremental copy gain over finger ratio
* Hand-written design study, no part of a signed-off block. Each option is one subcircuit of
* a sensing input, fed by an ideal input current and bias_lines with ideal line currents as in
* the cell benches. The copies' drains are held where the selector holds them. The input
* current of each input is raised by 5 % and the copy's change is divided by the input's
* change and by the finger ratio. ROOT, CODE and the corner's .lib and .temp come from
* copy_options.sh.
.param vdd = 1.8
.param code = {CODE}
.param ic_n = {2u*code}
.param ic_p = {3u*code}
.param sense_n = {0.5u*code}
.param sense_p = {0.75u*code}
.param loop = {0.75u*code}
.param loop_n = {0.5u*code}

.include ROOT/cells/bias_lines.spice
* CORNER

* P side as landed: shunt M1, common gate M2, bias M3, copies M4 and M5 with no cascode
.subckt sp_bare vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 copy1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM5 copy2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
.ends

* option A: a plain cascode on cgp in each copy
.subckt sp_plain vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM5 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM6 copy1 cgp a1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
XM7 copy2 cgp a2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
.ends

* option B: regulated cascodes; a PMOS pair compares the first copy's drain a1 with the
* shunt's drain and drives the gate g of both cascodes
.subckt sp_reg vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM5 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM6 copy1 g a1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2
XM7 copy2 g a2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2
XM8 t pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM9 g a1 t vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM10 db in t vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM11 g db vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1
XM12 db db vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1
.ends

* option B2: as B with cascodes of twice the length
.subckt sp_reg2 vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM5 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM6 copy1 g a1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM7 copy2 g a2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM8 t pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM9 g a1 t vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM10 db in t vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM11 g db vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM12 db db vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
.ends

* option B3: a regulated cascode in each copy, each with its own amplifier, the amplifiers'
* tails at a quarter of the pl line's current
.subckt sp_reg3 vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM5 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2
XM6 copy1 g1 a1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM7 copy2 g2 a2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM8 t1 pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1
XM9 g1 a1 t1 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM10 b1 in t1 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM11 g1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM12 b1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM13 t2 pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1
XM14 g2 a2 t2 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM15 b2 in t2 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM16 g2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM17 b2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
.ends

* option B3 with the shunt and copies written one finger an instance, as an extraction gives them
.subckt sp_reg3f vdd vss in cgp pl copy1 copy2
XM1_0 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_1 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_2 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_3 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_4 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_5 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_6 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM1_7 in y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4_0 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM4_1 a1 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM5_0 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM5_1 a2 y vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XM6 copy1 g1 a1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM7 copy2 g2 a2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4
XM8 t1 pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1
XM9 g1 a1 t1 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM10 b1 in t1 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM11 g1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM12 b1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM13 t2 pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1
XM14 g2 a2 t2 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM15 b2 in t2 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM16 g2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM17 b2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
.ends

* option C: a weak-inversion shunt, the shunt and copies at a quarter of the length, with
* plain cascodes
.subckt sp_weak vdd vss in cgp pl copy1 copy2
XM1 in y vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8
XM2 y cgp in vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
XM3 y pl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM4 a1 y vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XM5 a2 y vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XM6 copy1 cgp a1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
XM7 copy2 cgp a2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
.ends

* N side as landed, and with a plain cascode on cgn
.subckt sn_bare vdd vss in cgn nl copy
XM1 in y vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=4
XM2 y cgn in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM3 y nl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM4 copy y vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM5 vdd y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=24 nf=12
.ends
.subckt sn_plain vdd vss in cgn nl copy
XM1 in y vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=4
XM2 y cgn in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM3 y nl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM4 a y vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM6 copy cgn a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM5 vdd y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=24 nf=12
.ends

* N side with the shunt and copy at twice and four times the length
.subckt sn_l2 vdd vss in cgn nl copy
XM1 in y vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=8
XM2 y cgn in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM3 y nl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM4 a y vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2
XM6 copy cgn a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM5 vdd y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=24 nf=12
.ends
.subckt sn_l4 vdd vss in cgn nl copy
XM1 in y vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=32 nf=16
XM2 y cgn in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM3 y nl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM4 a y vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=4
XM6 copy cgn a vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM5 vdd y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=24 nf=12
.ends

vdd vdd 0 {vdd}
ipgate pgate 0 {ic_n}
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
icgp vdd cgp {sense_p}
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
* option D: the shunt's node raised by a cgp diode of W/L 0.42/4, with plain cascodes
xraise cgq cgq 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1
icgq vdd cgq {sense_p}

* the P cell's output current into each P-side input, the N cell's out of each N-side input
ip1 vdd p1 {ic_p}
ip2 vdd p2 {ic_p}
ip3 vdd p3 {ic_p}
ip4 vdd p4 {ic_p}
ip5 vdd p5 {ic_p}
ip6 vdd p6 {ic_p}
ip7 vdd p7 {ic_p}
ip8 vdd p8 {ic_p}
in1 n1 0 {ic_n}
in2 n2 0 {ic_n}
in3 n3 0 {ic_n}
in4 n4 0 {ic_n}
xbare vdd 0 p1 cgp pl c11 c12 sp_bare
xplain vdd 0 p2 cgp pl c21 c22 sp_plain
xreg vdd 0 p3 cgp pl c31 c32 sp_reg
xweak vdd 0 p4 cgp pl c41 c42 sp_weak
xraised vdd 0 p5 cgq pl c51 c52 sp_plain
xreg2 vdd 0 p6 cgp pl c61 c62 sp_reg2
xnl2 vdd 0 n3 cgn nl d3 sn_l2
xnl4 vdd 0 n4 cgn nl d4 sn_l4
xreg3 vdd 0 p7 cgp pl c71 c72 sp_reg3
xreg3f vdd 0 p8 cgp pl c81 c82 sp_reg3f
xnbare vdd 0 n1 cgn nl d1 sn_bare
xnplain vdd 0 n2 cgn nl d2 sn_plain
* P-side copies: the first into node X of a selector, the second into its output
vc11 c11 0 0.6
vc12 c12 0 1.2
vc21 c21 0 0.6
vc22 c22 0 1.2
vc31 c31 0 0.6
vc32 c32 0 1.2
vc41 c41 0 0.6
vc42 c42 0 1.2
vc51 c51 0 0.6
vc52 c52 0 1.2
* N-side copies into node X
vc61 c61 0 0.6
vc62 c62 0 1.2
vd3 d3 0 0.6
vd4 d4 0 0.6
vc71 c71 0 0.6
vc72 c72 0 1.2
vc81 c81 0 0.6
vc82 c82 0 1.2
vd1 d1 0 0.6
vd2 d2 0 0.6

.control
op
let node_bare = v(p1)
let node_raised = v(p5)
let node_n = v(n2)
let g_reg = v(xreg.g)
let a_reg = v(xreg.a1)
let t_reg = v(xreg.t)
let vdsat_shunt = @m.xbare.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let c0_bare = i(vc11)
let c0_plain = i(vc21)
let c0_reg1 = i(vc31)
let c0_reg2 = i(vc32)
let c0_weak = i(vc41)
let c0_raised = i(vc51)
let c0_reg21 = i(vc61)
let c0_reg22 = i(vc62)
let d0_l2 = i(vd3)
let d0_l4 = i(vd4)
let off_reg = v(xreg.a1) - v(p3)
let off_reg2 = v(xreg2.a1) - v(p6)
let c0_reg31 = i(vc71)
let c0_reg32 = i(vc72)
let g1_reg3 = v(xreg3.g1)
let t1_reg3 = v(xreg3.t1)
let c0_reg3f1 = i(vc81)
let c0_reg3f2 = i(vc82)
let d0_bare = i(vd1)
let d0_plain = i(vd2)
print node_bare node_raised node_n g_reg a_reg t_reg vdsat_shunt off_reg off_reg2 g1_reg3 t1_reg3
let ip_step = @ip1[dc]*0.05
let in_step = @in1[dc]*0.05
let ip_new = @ip1[dc] + ip_step
let in_new = @in1[dc] + in_step
alter ip1 dc = $&ip_new
alter ip2 dc = $&ip_new
alter ip3 dc = $&ip_new
alter ip4 dc = $&ip_new
alter ip5 dc = $&ip_new
alter ip6 dc = $&ip_new
alter ip7 dc = $&ip_new
alter ip8 dc = $&ip_new
alter in3 dc = $&in_new
alter in4 dc = $&in_new
alter in1 dc = $&in_new
alter in2 dc = $&in_new
op
* the copy gains over the ratio 0.25, as errors in per cent
let gain_bare = 100*((op1.c0_bare - i(vc11))/op1.ip_step/0.25 - 1)
let gain_plain = 100*((op1.c0_plain - i(vc21))/op1.ip_step/0.25 - 1)
let gain_reg1 = 100*((op1.c0_reg1 - i(vc31))/op1.ip_step/0.25 - 1)
let gain_reg2 = 100*((op1.c0_reg2 - i(vc32))/op1.ip_step/0.25 - 1)
let gain_reg21 = 100*((op1.c0_reg21 - i(vc61))/op1.ip_step/0.25 - 1)
let gain_reg22 = 100*((op1.c0_reg22 - i(vc62))/op1.ip_step/0.25 - 1)
let gain_nl2 = 100*((i(vd3) - op1.d0_l2)/op1.in_step/0.25 - 1)
let gain_nl4 = 100*((i(vd4) - op1.d0_l4)/op1.in_step/0.25 - 1)
let gain_reg31 = 100*((op1.c0_reg31 - i(vc71))/op1.ip_step/0.25 - 1)
let gain_reg32 = 100*((op1.c0_reg32 - i(vc72))/op1.ip_step/0.25 - 1)
let gain_reg3f1 = 100*((op1.c0_reg3f1 - i(vc81))/op1.ip_step/0.25 - 1)
let gain_reg3f2 = 100*((op1.c0_reg3f2 - i(vc82))/op1.ip_step/0.25 - 1)
let gain_weak = 100*((op1.c0_weak - i(vc41))/op1.ip_step/0.25 - 1)
let gain_raised = 100*((op1.c0_raised - i(vc51))/op1.ip_step/0.25 - 1)
let gain_nbare = 100*((i(vd1) - op1.d0_bare)/op1.in_step/0.25 - 1)
let gain_nplain = 100*((i(vd2) - op1.d0_plain)/op1.in_step/0.25 - 1)
print gain_bare gain_plain gain_reg1 gain_reg2 gain_reg21 gain_reg22 gain_reg31 gain_reg32 gain_reg3f1 gain_reg3f2 gain_weak gain_raised
print gain_nbare gain_nplain gain_nl2 gain_nl4
.endc
.end

* circuit of the study gm_flatness, included by benches/gm_flatness.sp and benches/gm_flatness_mismatch.sp
.param vdd = 1.8
.param vcm = 0.9
.param ic_n = 2u
.param loop_n = 0.5u
.param sense_n = 0.5u
.param sense_p = 0.75u
.param loop = 0.75u
.param gain = 8

vdd vdd 0 {vdd}
vcm vcm_dc 0 {vcm}
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
* the P cell's input, offset from the N cell's by voffset
voffset vinp vin 0
einpp inpp vcm vinp 0 0.5
einnp innp vcm vinp 0 -0.5

* gate lines
ipgate pgate 0 {ic_n}
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
icgp vdd cgp {sense_p}
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines

* cells and sensing inputs
xn vdd 0 inp inn vcm n1 n2 pgate cgr nl vi_cell_n
xp vdd 0 inpp innp vcm p1 p2 cgl skg pl vi_cell_p
xsn1 vdd 0 n1 cgn nl cn1 ha1 hb1 current_sense_n
xsn2 vdd 0 n2 cgn nl cn2 ha2 hb2 current_sense_n
xsp1 vdd 0 p1 cgp pl cp11 cp12 current_sense_p
xsp2 vdd 0 p2 cgp pl cp21 cp22 current_sense_p

* selector inputs, held where node X of a selector holds them
vcn1 cn1 0 0.6
vcn2 cn2 0 0.6
vha1 ha1 0 0.6
vhb1 hb1 0 0.6
vha2 ha2 0 0.6
vhb2 hb2 0 0.6
vcp11 cp11 0 0.6
vcp12 cp12 0 1.2
vcp21 cp21 0 0.6
vcp22 cp22 0 1.2

* selector A takes out1 of the N cell with the hand-over copies against out2 of the P cell,
* selector B out2 of the N cell against out1 of the P cell; each value is the selected current
* g, the scale of the N inputs of both selectors against their P inputs
vgn gn 0 1
bsa sa 0 v = max(v(gn)*(i(vcn1) + i(vha1) + i(vha2)), -i(vcp21))
bsb sb 0 v = max(v(gn)*(i(vcn2) + i(vhb1) + i(vhb2)), -i(vcp11))
rsa sa 0 1meg
rsb sb 0 1meg

* output stage: sources gain times A into out and sinks gain times B there
bout 0 out i = {gain}*(v(sa) - v(sb))
vout out 0 0.9


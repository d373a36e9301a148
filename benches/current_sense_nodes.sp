sensing nodes of both cells against common mode
.param vdd = 1.8
.param ic_n = 2u
.param loop_n = 0.5u
.param sense_n = 0.5u
.param sense_p = 0.75u
.param loop = 0.75u

vdd vdd 0 {vdd}
vcm vcm_dc 0 0.9
* zero outside benches/sweep.ctl, whose staircase it adds to vcm
vsweep vcm vcm_dc 0
vin vin 0 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
ipgate pgate 0 {ic_n}
icgn cgn 0 {sense_n}
inl vdd nl {sense_n}
icgr cgr 0 {loop_n}
icgp vdd cgp {sense_p}
icgl vdd cgl {loop}
iskg vdd skg {loop}
ipl pl 0 {loop}
xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines
xn vdd 0 inp inn vcm n1 n2 pgate cgr nl vi_cell_n
xp vdd 0 inp inn vcm p1 p2 cgl skg pl vi_cell_p
xsn1 vdd 0 n1 cgn nl cn1 h11 h12 current_sense_n
xsn2 vdd 0 n2 cgn nl cn2 h21 h22 current_sense_n
xsp1 vdd 0 p1 cgp pl cp11 cp12 current_sense_p
xsp2 vdd 0 p2 cgp pl cp21 cp22 current_sense_p
* the copies into the selectors held at mid-supply
vcn1 cn1 0 0.9
vcn2 cn2 0 0.9
vcp11 cp11 0 0.9
vcp12 cp12 0 0.9
vcp21 cp21 0 0.9
vcp22 cp22 0 0.9
vh11 h11 0 0.9
vh12 h12 0 0.9
vh21 h21 0 0.9
vh22 h22 0 0.9

.control
* vcm swept from 0.1 V to 0.1 V under the supply, at the two peaks of the THD bench's 0.4 Vpp
* and at zero input
op
let vcm_top = v(vdd) - 0.1
* extremes over the three sweeps, kept in the plot of this operating point
set nodes_plot = $curplot
let n_node_v = vdd
let p_node_v = 0
let p_drain_v = 0
alter vcm dc = 0
set sweep_source = vsweep
set sweep_range = "0.1 $&vcm_top 0.02"
foreach input -0.2 0 0.2
  alter vin dc = $input
  source $ROOT/benches/sweep.ctl
  let {$nodes_plot}.n_node_v = min({$nodes_plot}.n_node_v, min(vecmin(v(n1)), vecmin(v(n2))))
  let {$nodes_plot}.p_node_v = max({$nodes_plot}.p_node_v, max(vecmax(v(p1)), vecmax(v(p2))))
  let {$nodes_plot}.p_drain_v = max({$nodes_plot}.p_drain_v, vecmax(v(xp.d3)))
end
setplot $nodes_plot
* the N-side nodes against their floor of vdd - 0.35 V
let n_node_margin = n_node_v - (vecmax(v(vdd)) - 0.35)
print n_node_v
print n_node_margin
print p_node_v
print p_drain_v
.endc
.end

# sizing inputs of the converter, read by lib/size.tcl (bin/scuvi size)
# currents in A, voltages in V, lengths and widths in um
# bin/scuvi size --gm, --vdd and --ic replace gm, vdd and ic_range
target {
    gm 50e-6
    vdd 1.8
    ic_range {2e-6 20e-6}
    ic_p_ratio 1.5
    vdc_n 0.16
    corner tt_025C_1v80
}

# bias point at which the N triple and its mirror are sized
bias_point {
    common_mode 1.2
    output 1.6
}

# The DAC gives IC_N = code x I0 with I0 the low end of the IC range, so the nominal code sets
# the cell scale: IC_N over gm x vdc_n / 2, the IC_N at which one cell alone gives the target
# gm. The output stage restores the gain. The tool tries every code up to that full scale and
# every copy scale and gate-line scale below, and keeps the least area that meets every bound.
# The output stage's gain, a mirror ratio, is held to gain_limit.
scale {
    copies {0.5 0.25 0.125}
    lines {1 0.5 0.25}
    sense_share 0.25
    loop_share 0.25
    quiescent_share 0.25
    startup_share 0.1
    gain_limit 16
}

# The input pair of each cell gets at most this 3 sigma offset from the Pelgrom bound. The copy
# pairs add to it in quadrature, and the report gives the total against the offset row.
# At 7 mV the P pair needs 44 um2 a device, which no length of the tables gives at the cell's
# gm within its tolerance, so the pairs take 9 mV and leave 4.4 mV to the copies.
offset {
    pair 9e-3
}

# N cell: the tool sizes the triple, the tail M7 and M12 from the tables, and takes the mirror,
# the common gate and its line diode as given
# the triple takes the least gate area within gm_tolerance of the cell's gm at the nominal code,
# no smaller than the Pelgrom bound allows
# M7 is the least area whose gm tuning ratio, worked from the tables at every corner, is at least
# tuning_margin over the specification's ratio, and which holds the N input bound at the top of
# the range at every corner
# M12 is a low-threshold diode in series with M4, its length and fingers chosen so that M4's
# VSD, its VSG less that of M12, comes nearest the VSD that the common gate leaves M5 at the
# sizing corner, the larger miss of the nominal code and the top of the range counting
# M5 copies M4 with loop_share more fingers, so that it feeds IC_N and the loop current
# The cgr diode (M10 of bias_lines) carries the loop current, like M13. Its W/L of 0.5 against 8
# for M13 held the M3 drain 0.23 to 0.32 V under vdd at the nominal code and 0.40 to 0.58 V at
# code 10 in ngspice runs of the two devices at tt, 25 C, ss and fs at -40 C and ff and sf at
# 125 C, inside the window of M3 and M5.
vi_cell_n {
    triple {model nfet_01v8_lvt}
    mirror {model pfet_01v8 l 1 fingers 8}
    shift {model pfet_01v8_lvt}
    tail {model nfet_01v8 lengths {0.5 1}}
    gate_diode {model pfet_01v8_lvt w 2 l 4 fingers 1}
    loop_share 0.25
    gm_tolerance 0.05
    tuning_margin 1.05
}

# P cell: the triple as the N triple, at IC_P, and the tail as the least area that holds the
# P input bound at every corner at both ends of the tuning range
vi_cell_p {
    triple {model pfet_01v8_lvt}
    tail {model pfet_01v8 lengths {0.5 1}}
}

# Unit devices of the P cell's loop, the two sensing inputs and the bias lines. The tool gives
# each mirror the finger count that its current and the copy scale ask, and takes the rest as
# given. M13 of vi_cell_p and M2 of each sensing input are common-gate devices whose gate lines
# are diodes of the standard threshold (cgl, cgp) or of a W/L of 0.42 against 8 for M2 (cgn),
# which set the M3 drain near 0.09 V, the P-side nodes near 0.12 V and the N-side nodes near
# vdd - 0.25 V.
# The capacitors M16 and M5 make the gate node of each loop dominant. In ngspice runs of these
# units at the eleven corners, with the input nodes loaded by 100 fF, a 10 % step of the input
# current overshot by at most 11.6 % (P cell, M16 of 8 fingers), 6.5 % (N side, shunt of 4
# fingers, M5 of 12) and 11.8 % (P side, shunt of 8 fingers, whose gate is large enough alone).
# Without M16 the P cell oscillated at -40 C, and without M5 the N side overshot by 47 to 54 %.
loop {
    vi_cell_p {
        M13 {role {loop common gate, gate on cgl} model nfet_01v8_lvt w 1 l 1 fingers 1 current loop}
        M14 {role {loop source on pl} model pfet_01v8 w 2 l 1 current loop line pl}
        M15 {role {sink of IC_P and the loop current on skg} model nfet_01v8 w 1 l 2 current {ic_p + loop} line skg}
        M16 {role {compensation of the tail gate} model pfet_01v8_lvt w 2 l 2 fingers 8}
    }
    current_sense_n {
        M1 {role {shunt} model pfet_01v8 w 2 l 1 copy M4 current {ic_n + sense_n}}
        M2 {role {common gate, gate on cgn} model pfet_01v8_lvt w 2 l 0.5 fingers 2 current sense_n}
        M3 {role {bias sink on nl} model nfet_01v8 w 1 l 1 current sense_n line nl}
        M4 {role {copy to the selector} model pfet_01v8 w 2 l 1 fingers 1 current {copy * (ic_n + sense_n)}}
        M5 {role {compensation of the shunt gate} model pfet_01v8_lvt w 2 l 4 fingers 12}
    }
    current_sense_p {
        M1 {role {shunt} model nfet_01v8 w 2 l 4 copy M4 current {ic_p + sense_p}}
        M2 {role {common gate, gate on cgp} model nfet_01v8_lvt w 1 l 1 fingers 1 current sense_p}
        M3 {role {bias source on pl} model pfet_01v8 w 2 l 1 current sense_p line pl}
        M4 {role {copy to node X of the selector} model nfet_01v8 w 2 l 4 fingers 2 current {copy * (ic_p + sense_p)}}
        M5 {role {copy to the selector output} model nfet_01v8 w 2 l 4 fingers 2 current {copy * (ic_p + sense_p)}}
    }
    bias_lines {
        M3 {role {cgn diode} model pfet_01v8_lvt w 0.42 l 1 fingers 1 current sense_n}
        M4 {role {cgp diode} model nfet_01v8 w 0.5 l 1 fingers 1 current sense_p}
        M5 {role {cgl diode} model nfet_01v8 w 1 l 1 fingers 1 current loop}
        M6 {role {skg cascode, as M13} model nfet_01v8_lvt w 1 l 1 fingers 1 current loop}
        M7 {role {skg diode, as M15} model nfet_01v8 w 1 l 2 fingers 3 current loop}
        M8 {role {pl diode, as M14} model pfet_01v8 w 2 l 1 fingers 1 current loop}
        M9 {role {nl diode, as M3 of current_sense_n} model nfet_01v8 w 1 l 1 fingers 1 current sense_n}
    }
}

# Unit devices of the N cell's loop. M13 is the size of M2 of current_sense_n, which sets the
# sensing nodes near vdd - 0.25 V at the same current. M14 is a copy of the nl diode of bias_lines,
# whose current sense_n equals the loop current. M16 at the tail gate makes that node dominant.
# In ngspice runs of the schematic netlist with the tail of 4 fingers at the eleven corners, a
# 10 % step of IC at vcm 0.8, 1.2 and 1.65 V oscillated without M16 at both codes. With M16 of
# 4, 6 and 8 fingers the worst overshoot was 8.1, 3.6 and 1.6 % at the nominal code and, at
# code 10 and vcm 1.2 and 1.65 V, 20.1, 10.2 and 4.6 %. The extracted cell rings more. In the
# step bench vi_cell_n_step on the extracted cell with M16 of 8, the worst was 11.2 % at the
# nominal code and 14.1 % at code 10 (sign-off run). With 4 or 8 more fingers added to the
# extracted netlist it fell to 6.7 and 3.4 % at the eleven corners. M16 takes 12 fingers.
fixed {
    vi_cell_n {
        M13 {model pfet_01v8_lvt w 2 l 0.5 fingers 2}
        M14 {model nfet_01v8 w 1 l 1 fingers 1}
        M16 {model nfet_01v8_lvt w 2 l 2 fingers 12}
    }
}

# Devices of the cells not drawn yet, each sized as the least gate area that carries
# the larger of its currents at the nominal code and at the top of the range with at most
# vdsat of VDSAT. Currents are expressions of ic_n, ic_p, copy, line, sense, loop, quiescent,
# gain and i0, in A.
plan {
    max_selector {
        M1 {model pfet_01v8 current {copy * (ic_p - ic_n)} vdsat 0.25 role {hand-over source}}
        M2 {model nfet_01v8 current {copy * (ic_p + sense_p)} vdsat 0.25 role {excess diode}}
        M3 {model nfet_01v8 current {copy * (ic_p + sense_p)} vdsat 0.25 role {excess copy}}
    }
    output_stage {
        M1 {model pfet_01v8 current {copy * (ic_p + sense_p)} vdsat 0.25 role {diode of selector A}}
        M2 {model pfet_01v8 current {copy * (ic_p + sense_p)} vdsat 0.25 role {copy into the difference node}}
        M3 {model nfet_01v8 current {quiescent} vdsat 0.25 role {class AB diode}}
        M4 {model pfet_01v8 current {quiescent} vdsat 0.25 role {class AB diode}}
        M5 {model pfet_01v8 current {gain * quiescent} vdsat 0.25 role {output source}}
        M6 {model nfet_01v8 current {gain * quiescent} vdsat 0.25 role {output sink}}
    }
    bias_reference {
        M1 {model nfet_01v8 current {line * i0} vdsat 0.25 role {core}}
        M2 {model nfet_01v8 current {line * i0} vdsat 0.25 role {core}}
        M3 {model pfet_01v8 current {line * i0} vdsat 0.25 role {core mirror}}
        M4 {model pfet_01v8 current {line * i0} vdsat 0.25 role {core mirror}}
        M5 {model nfet_01v8 current {startup} vdsat 0.25 role {start-up}}
        M6 {model nfet_01v8 current {i0} vdsat 0.25 role {DAC unit, weight 1, sinks from the pgate diode}}
        M7 {model nfet_01v8 current {2 * i0} vdsat 0.25 role {DAC unit, weight 2, sinks from the pgate diode}}
        M8 {model nfet_01v8 current {4 * i0} vdsat 0.25 role {DAC unit, weight 4, sinks from the pgate diode}}
        M9 {model nfet_01v8 current {8 * i0} vdsat 0.25 role {DAC unit, weight 8, sinks from the pgate diode}}
    }
}

# Paths from vdd to vss at vin = 0, at the nominal code. The N cell's own paths are worked from
# the tables at every corner and so are not listed here. The sinking copies and the selectors'
# output branches are fed by other paths and draw nothing of their own. The DAC sinks IC_N
# from the pgate diode of bias_lines, which the N cell's count takes as its own path.
budget {
    {vi_cell_p p_input {2 * ic_p} {tail, M1 and M2, the P-side sensing inputs' shunts}}
    {vi_cell_p p_reference {ic_p} {tail, M3, sink M15}}
    {vi_cell_p p_loop {loop} {loop source M14, common gate M13, sink M15}}
    {current_sense_n n_bias {2 * sense_n} {two N-side inputs, shunt M1 through M2 to bias sink M3}}
    {current_sense_n n_copies {2 * copy * (ic_n + sense_n)} {two N-side copies into the selectors}}
    {current_sense_p p_bias {2 * sense_p} {two P-side inputs, bias source M3 through M2 to shunt M1}}
    {max_selector hand_over {2 * copy * (ic_p - ic_n)} {hand-over sources of both selectors}}
    {output_stage selector_a {copy * (ic_p + sense_p)} {diode M1 into selector A's output}}
    {output_stage selector_b {copy * (ic_p + sense_p)} {copy M2 into selector B's output}}
    {output_stage quiescent {quiescent * (1 + gain)} {class AB diodes and the output pair}}
    {bias_reference core {2 * line * i0} {two core branches}}
    {bias_reference startup {startup} {start-up}}
    {bias_lines sense_lines {2 * sense_n + sense_p} {diodes of cgn, nl and cgp}}
    {bias_lines loop_lines {3 * loop} {diodes of cgl, skg and pl}}
}

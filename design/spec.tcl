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

# The N path carries the common modes above mid-supply and the P path those below, so each
# triple is sized at the middle of its half: the N triple for the cell's gm, the P triple for
# the N path's gm within the tolerance. The report predicts both paths at the points.
paths {
    n_common_mode 1.3
    p_common_mode 0.5
    tolerance 0.02
    points {0.1 0.5 0.9 1.3 1.7}
}

# The DAC gives IC_N = code x I0 with I0 the low end of the IC range, so the nominal code sets
# the cell scale: IC_N over gm x vdc_n / 2, the IC_N at which one cell alone gives the target
# gm. The output stage restores the gain. The tool tries every code up to that full scale and
# every copy scale and gate-line scale below, and keeps the least area that meets every bound.
# The output stage's gain, a mirror ratio, is held to gain_limit. At vcm = 0.3 V the P cell's
# output at the THD peak, with its sensing bias, must stay trough_margin over the floor that the
# N-side hand-over copies set at each selector input when the N cell is off (finding F1).
scale {
    copies {0.5 0.25 0.125}
    lines {1 0.5 0.25}
    sense_share 0.25
    loop_share 0.25
    quiescent_share 0.25
    startup_share 0.1
    gain_limit 16
    trough_margin 0.2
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
# fingers, M5 of 12) and 11.8 % (P side, shunt of 8 fingers, with plain copies and no capacitor).
# Without M16 the P cell oscillated at -40 C, and without M5 the N side overshot by 47 to 54 %.
# With the P triple's well on its common source the source node is slower, and the P cell's step
# bench (vi_cell_p_step) on the schematic netlist at NMOS slow, PMOS fast, -40 C overshot by
# 20.2 % with M16 of 8 fingers, 17.4 % with 12, 15.2 % with 16 and 11.5 % with 24, so M16
# takes 24.
#
# Every copy sits at its shunt's drain. The design study benches/study/copy_options.sp, run by
# benches/study/copy_options.sh at the eleven corners and codes 1 and 10 with an ideal input
# current raised by 5 %, gave these incremental copy gains against the finger ratio (per cent):
#   P side, no cascode (as landed)                           +4.5 to +88.9
#   P side, a cascode on cgp                                 -10.0 to +3.3
#   P side, a weak-inversion shunt (L of 1 um) and cascode   -4.0 to +1.9
#   P side, node raised by a cgp diode of 0.42/4 and cascode -2.2 to +1.6, node 0.19 to 0.69 V
#   P side, one amplifier regulating both copies' cascodes   -2.0 to +3.5
#   P side, an amplifier regulating each copy's cascode      -2.0 to +1.6
#   the same, the shunt and copies one finger an instance    -0.76 to -0.10
#   N side, no cascode (as landed)                           -0.4 to +9.8
#   N side, a cascode on cgn, shunt L of 1 um                -5.6 to +3.1
#   N side, a cascode on cgn, shunt L of 4 um                -1.7 to +0.05
# The netlist's nf of 8 against 2 alone moves the P copy by up to 2 % at fs and sf, because
# the models' current per finger depends on nf; the extraction writes one device a finger,
# as the last P-side line does. The raised node breaks the P-side node row of 0.15 V (R4).
# So each P-side copy takes a regulated cascode, and the N side a cascode on cgn with its
# shunt and copies at L = 4 um. Each amplifier is a PMOS pair whose tail is a quarter of the
# pl diode, which takes four fingers for that.
# With the amplifiers and no capacitor, the step bench current_sense_p_step on the extracted
# cells overshot by 3.1 to 32.4 % (72 of 132 steps over 15 %, worst at fs, -40 C), where the
# same bench gave at most 13.6 % without the amplifiers. The amplifier's output (the gate of
# each cascode) and its load mirror set two poles near each other, and the shunt gate lets the
# P cell's own overshoot through. Ideal capacitors added to the extracted netlists at the
# eleven corners gave a worst overshoot of 15.9 % with 0.3 pF at each cascode gate and 0.5 pF
# at the shunt gate, and 9.4 % with 1 pF there, each step settled (ring ratio at most 2.6e-3).
# A finger of nfet_01v8_lvt of 6 by 2 um gives 81 to 89 fF between 0.6 and 0.8 V at tt, fs, sf
# and ss, so M18 at the shunt gate takes 12 fingers (about 1 pF) and M19 and M20 at the cascode
# gates 4 each (about 0.34 pF), all in one row. Of the shapes of the same gate area that the
# placer's estimate was asked for, fingers of 6 by 2 um in one row gave the least cell area
# (5645 um2, against 7439 um2 for 4 by 2 um and 8020 um2 for 3 by 4 um).
# The hand-over copies M7 and M8 of each N-side input carry half of the selector's hand-over
# current each, from the N cell's own standing current, so that it falls when the N cell turns
# off (finding F1 of the review of the flatness revision). The two inputs together give each
# selector copy (IC_P + sense_p - IC_N - sense_n), the difference of the standing copies.
loop {
    vi_cell_p {
        M13 {role {loop common gate, gate on cgl} model nfet_01v8_lvt w 1 l 1 fingers 1 current loop}
        M14 {role {loop source on pl} model pfet_01v8 w 2 l 1 current loop line pl}
        M15 {role {sink of IC_P and the loop current on skg} model nfet_01v8 w 1 l 2 current {ic_p + loop} line skg}
        M16 {role {compensation of the tail gate} model pfet_01v8_lvt w 2 l 2 fingers 24}
    }
    current_sense_n {
        M1 {role {shunt} model pfet_01v8 w 2 l 4 copy M4 current {ic_n + sense_n}}
        M2 {role {common gate, gate on cgn} model pfet_01v8_lvt w 2 l 0.5 fingers 2 current sense_n}
        M3 {role {bias sink on nl} model nfet_01v8 w 1 l 1 current sense_n line nl}
        M4 {role {copy to the selector} model pfet_01v8 w 2 l 4 fingers 4 current {copy * (ic_n + sense_n)}}
        M5 {role {compensation of the shunt gate} model pfet_01v8_lvt w 2 l 4 fingers 12}
        M6 {role {cascode of the copy, gate on cgn} model pfet_01v8_lvt w 2 l 0.5 fingers 2 current {copy * (ic_n + sense_n)}}
        M7 {role {hand-over copy to selector A} model pfet_01v8 w 2 l 4 from M4 current {copy * (ic_p + sense_p - ic_n - sense_n) / 2}}
        M8 {role {hand-over copy to selector B} model pfet_01v8 w 2 l 4 from M4 current {copy * (ic_p + sense_p - ic_n - sense_n) / 2}}
        M9 {role {cascode of M7, gate on cgn} model pfet_01v8_lvt w 2 l 0.5 fingers 1 current {copy * (ic_p + sense_p - ic_n - sense_n) / 2}}
        M10 {role {cascode of M8, gate on cgn} model pfet_01v8_lvt w 2 l 0.5 fingers 1 current {copy * (ic_p + sense_p - ic_n - sense_n) / 2}}
    }
    current_sense_p {
        M1 {role {shunt} model nfet_01v8 w 2 l 4 copy M4 current {ic_p + sense_p}}
        M2 {role {common gate, gate on cgp} model nfet_01v8_lvt w 1 l 1 fingers 1 current sense_p}
        M3 {role {bias source on pl} model pfet_01v8 w 2 l 1 current sense_p line pl}
        M4 {role {copy to node X of the selector} model nfet_01v8 w 2 l 4 fingers 2 current {copy * (ic_p + sense_p)}}
        M5 {role {copy to the selector output} model nfet_01v8 w 2 l 4 fingers 2 current {copy * (ic_p + sense_p)}}
        M6 {role {regulated cascode of M4} model nfet_01v8_lvt w 2 l 1 fingers 4 current {copy * (ic_p + sense_p)}}
        M7 {role {regulated cascode of M5} model nfet_01v8_lvt w 2 l 1 fingers 4 current {copy * (ic_p + sense_p)}}
        M8 {role {tail of the amplifier of M6, on pl} model pfet_01v8 w 2 l 1 current {loop / 4} line pl}
        M9 {role {amplifier input at the drain of M4} model pfet_01v8 w 2 l 2 fingers 2 current {loop / 8}}
        M10 {role {amplifier input at the shunt's drain} model pfet_01v8 w 2 l 2 fingers 2 current {loop / 8}}
        M11 {role {amplifier load, output to the gate of M6} model nfet_01v8_lvt w 1 l 4 fingers 1 current {loop / 8}}
        M12 {role {amplifier load diode} model nfet_01v8_lvt w 1 l 4 fingers 1 current {loop / 8}}
        M13 {role {tail of the amplifier of M7, on pl} model pfet_01v8 w 2 l 1 current {loop / 4} line pl}
        M14 {role {amplifier input at the drain of M5} model pfet_01v8 w 2 l 2 fingers 2 current {loop / 8}}
        M15 {role {amplifier input at the shunt's drain} model pfet_01v8 w 2 l 2 fingers 2 current {loop / 8}}
        M16 {role {amplifier load, output to the gate of M7} model nfet_01v8_lvt w 1 l 4 fingers 1 current {loop / 8}}
        M17 {role {amplifier load diode} model nfet_01v8_lvt w 1 l 4 fingers 1 current {loop / 8}}
        M18 {role {compensation of the shunt gate} model nfet_01v8_lvt w 6 l 2 fingers 12}
        M19 {role {compensation of the gate of M6} model nfet_01v8_lvt w 6 l 2 fingers 4}
        M20 {role {compensation of the gate of M7} model nfet_01v8_lvt w 6 l 2 fingers 4}
    }
    bias_lines {
        M3 {role {cgn diode} model pfet_01v8_lvt w 0.42 l 1 fingers 1 current sense_n}
        M4 {role {cgp diode} model nfet_01v8 w 0.5 l 1 fingers 1 current sense_p}
        M5 {role {cgl diode} model nfet_01v8 w 1 l 1 fingers 1 current loop}
        M6 {role {skg cascode, as M13} model nfet_01v8_lvt w 1 l 1 fingers 1 current loop}
        M7 {role {skg diode, as M15} model nfet_01v8 w 1 l 2 fingers 3 current loop}
        M8 {role {pl diode, as M14} model pfet_01v8 w 2 l 1 fingers 4 current loop}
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
    {current_sense_n hand_over {2 * copy * (ic_p + sense_p - ic_n - sense_n)} {hand-over copies M7 and M8 of both N-side inputs into the selectors}}
    {current_sense_p p_bias {2 * sense_p} {two P-side inputs, bias source M3 through M2 to shunt M1}}
    {current_sense_p p_amplifiers {loop} {tails M8 and M13 of the four copy amplifiers, a quarter of the pl line each}}
    {output_stage selector_a {copy * (ic_p + sense_p)} {diode M1 into selector A's output}}
    {output_stage selector_b {copy * (ic_p + sense_p)} {copy M2 into selector B's output}}
    {output_stage quiescent {quiescent * (1 + gain)} {class AB diodes and the output pair}}
    {bias_reference core {2 * line * i0} {two core branches}}
    {bias_reference startup {startup} {start-up}}
    {bias_lines sense_lines {2 * sense_n + sense_p} {diodes of cgn, nl and cgp}}
    {bias_lines loop_lines {3 * loop} {diodes of cgl, skg and pl}}
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests headroom]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::headroom
package require scuvi::tables
package require scuvi::corners
package require scuvi::sizes
package require scuvi::size
package require scuvi::ngspice

set tables [file join $root build tables]
set corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
set names [lmap corner $corners {dict get $corner name}]
set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set inputs [scuvi::size::biased [scuvi::size::inputs [file join $root design spec.tcl]] \
    [scuvi::size::bias [file join $root design vi_converter.bias]]]
set rows {n_input p_input crossover n_tail p_tail n_sense p_sense n_m3_drain p_m3_drain}

# The tool's figures take about 12 s, so they are worked once here. A failure is kept and
# raised by every case that needs them, rather than stopping the file.
set compute_failed [catch {scuvi::headroom::compute $tables $corners $sizes $inputs} computed]

proc computed {} {
    if {$::compute_failed} {
        error "compute failed: $::computed"
    }
    return $::computed
}

proc corner {name} {
    return [scuvi::size::corner_named $::corners $name]
}

proc margins {name row} {
    set found [dict create]
    dict for {corner values} [dict get [computed] results $name $row] {
        dict set found $corner [dict get $values margin]
    }
    return $found
}

# the corner that compute picks and the one of second-least margin
proc two_least {name row} {
    set margins [margins $name $row]
    set first [lindex [scuvi::headroom::binding $margins] 0]
    set second [lindex [scuvi::headroom::binding [dict remove $margins $first]] 0]
    return [list $first $second]
}

proc tool_value {name row corner} {
    return [dict get [computed] results $name $row $corner value]
}

# every row of both cases at two corners, each margin 0.1 V unless changed
proc hand_computed {changes} {
    set results [dict create]
    foreach name {nominal top} {
        foreach row $::rows {
            foreach corner {tt_025C_1v80 sf_n40C_1v80} {
                dict set results $name $row $corner [dict create value 1.0 margin 0.1 words "by hand"]
            }
        }
    }
    foreach {name row corner margin} $changes {
        dict set results $name $row $corner margin $margin
    }
    return [dict create results $results]
}

proc device {name size nodes} {
    set width [expr {[dict get $size w] * [dict get $size fingers]}]
    return "$name $nodes sky130_fd_pr__[dict get $size model] w=$width l=[dict get $size l] nf=[dict get $size fingers]"
}

proc write_deck {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs a deck once and keeps its result or its error, so that the ordering cases reuse
# the runs of the cases before them.
proc once {key script} {
    if {![info exists ::simulated($key)]} {
        set code [catch {uplevel 1 $script} value]
        set ::simulated($key) [list $code $value]
    }
    lassign $::simulated($key) code value
    if {$code} {
        error $value
    }
    return $value
}

proc amps {value} {
    return [format %.6g $value]
}

proc volts {value} {
    return [format %.6g $value]
}

proc kit_lines {title corner} {
    return [list "$title, [dict get $corner name]" \
        ".lib [scuvi::tables::library] [dict get $corner process]" \
        ".temp [dict get $corner temp]" ""]
}

proc vdsat {instance size} {
    return "@m.$instance.msky130_fd_pr__[dict get $size model]\[vdsat\]"
}

# Runs a deck written under the file's runs folder and returns its figures, each of them
# printed once.
proc simulate {folder file lines names} {
    set folder [file join $::runs $folder]
    set deck [write_deck [file join $folder $file] $lines]
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name 1
    }
    set figures [dict get [scuvi::ngspice::run $deck $folder -figures $wanted] figures]
    set found [dict create]
    dict for {name values} $figures {
        dict set found $name [lindex $values 0]
    }
    return $found
}

# ngspice's P side at one corner: the input bound, the vcm at which the P tail, its gate at
# 0.15 V, falls to 3 IC_P, and at 6 IC_P; the least tail VSD that carries 3 IC_P and
# 6 IC_P; and vdd - VS of the triple at vcm = vdd/2 at IC_P and 2 IC_P.
proc p_side {name} {
    once p_input,$name {
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set tail [dict get $::sizes vi_cell_p M7]
        set triple [dict get [computed] p_cell triple]
        set target [dict get $::inputs target]
        set ic_p [expr {[dict get $target ic_n] * [dict get $target ic_p_ratio]}]
        set lines [concat [kit_lines "P input bound of the headroom table" $corner] [list \
            "vdd vdd 0 $vdd" \
            "vsense vdd top 0" \
            "vgate gate 0 0.15" \
            "vdrain drain 0 0.15" \
            "vcm cm 0 0" \
            "vmiddle middle 0 [volts [expr {$vdd / 2.0}]]" \
            [device xtail $tail "s gate top vdd"]]]
        foreach index {1 2 3} {
            lappend lines [device x$index $triple "drain cm s vdd"]
        }
        foreach k {1 2} {
            lappend lines \
                "itail_$k t_$k 0 [amps [expr {3 * $k * $ic_p}]]" \
                [device xt_$k $tail "t_$k gate vdd vdd"] \
                "imiddle_$k vdd m_$k [amps [expr {$k * $ic_p}]]" \
                [device xm_$k $triple "drain middle m_$k vdd"]
        }
        lappend lines "" ".control" "op"
        foreach k {1 2} {
            lappend lines "let tail_$k = $vdd - v(t_$k)" "echo p_tail_$k = \$&tail_$k" \
                "let middle_$k = $vdd - v(m_$k)" "echo p_middle_$k = \$&middle_$k"
        }
        lappend lines "dc vcm 0 $vdd 0.001" \
            "meas dc bound when i(vsense)=[amps [expr {3 * $ic_p}]]" \
            "meas dc doubled when i(vsense)=[amps [expr {6 * $ic_p}]]" \
            {echo p_bound = $&bound} {echo p_doubled = $&doubled} ".endc" ".end"
        simulate p_input_$name p_input.sp $lines {p_bound p_doubled p_tail_1 p_tail_2 p_middle_1 p_middle_2}
    }
}

proc p_bound {name} {
    return [dict get [p_side $name] p_bound]
}

# ngspice's N side at one corner, the tail's gate at the largest drive of the loop: the M3
# drain that M13 holds, less VDSAT13, with the cgr diode M18 and M13 at the loop current and
# M13 at a VSD of 0.5 V, as the tool takes it. The input bound is the vcm at which the tail
# reaches 3 IC, the tail figure its least VDS at 3 IC, and the middle figure VS of the triple
# at vcm = vdd/2. A second copy works at 2 IC.
proc n_side {name} {
    once n_side,$name {
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set cell [scuvi::cells::n_model $::sizes]
        set ic [dict get $::inputs target ic_n]
        set share [scuvi::size::loop_share $cell]
        set lines [concat [kit_lines "N input bound of the headroom table" $corner] [list \
            "vdd vdd 0 $vdd" \
            "vdrain drain 0 [volts [expr {$vdd - 0.35}]]" \
            "vmiddle middle 0 [volts [expr {$vdd / 2.0}]]" \
            "vcm cm 0 0"]]
        foreach k {1 2} {
            set current [expr {$k * $ic}]
            set loop [amps [expr {$share * $current}]]
            lappend lines "" \
                "iline_$k cgr_$k 0 $loop" \
                [device x18_$k [dict get $cell M18] "cgr_$k cgr_$k vdd vdd"] \
                "iheld_$k vdd d3_$k $loop" \
                [device x13_$k [dict get $cell M13] "h_$k cgr_$k d3_$k vdd"] \
                "bheld_$k h_$k 0 v=v(d3_$k)-0.5" \
                "vgate_$k y_$k 0 0" \
                "vsense_$k s_$k st_$k 0" \
                [device x7_$k [dict get $cell M7] "st_$k y_$k 0 0"] \
                "itail_$k vdd t_$k [amps [expr {3 * $current}]]" \
                [device xt_$k [dict get $cell M7] "t_$k y_$k 0 0"] \
                "imiddle_$k m_$k 0 [amps $current]" \
                [device xm_$k [dict get $cell M1] "drain middle m_$k 0"]
            foreach index {1 2 3} {
                lappend lines [device x${index}_$k [dict get $cell M1] "drain cm s_$k 0"]
            }
        }
        lappend lines "" ".control" "op"
        foreach k {1 2} {
            lappend lines "let ceiling_$k = v(d3_$k) - [vdsat x13_$k [dict get $cell M13]]" \
                "alter vgate_$k dc = \$&ceiling_$k"
        }
        lappend lines "op"
        foreach k {1 2} {
            lappend lines "let tail_$k = v(t_$k)" "echo n_tail_$k = \$&tail_$k" \
                "let middle_$k = v(m_$k)" "echo n_middle_$k = \$&middle_$k"
        }
        lappend lines "dc vcm 0 $vdd 0.001"
        foreach k {1 2} {
            lappend lines "meas dc bound_$k when i(vsense_$k)=[amps [expr {3 * $k * $ic}]]" \
                "echo n_bound_$k = \$&bound_$k"
        }
        lappend lines ".endc" ".end"
        simulate n_side_$name n_side.sp $lines {n_tail_1 n_tail_2 n_middle_1 n_middle_2 n_bound_1 n_bound_2}
    }
}

# ngspice's N cell loop at one corner, at vcm = 1.7 V with the out nodes at vdd - 0.35 V. M5
# copies M4 of the pgate line, which carries IC, and the cgr diode M18 and the nl diode M9
# carry the loop current; the tail gate is the drain of M13 and of the sink M14. The op gives
# the M3 drain that M13 holds and its window from VS + VDSAT3 to vdd - VSDAT5, each end also
# with its VDSAT swapped. A second copy works at 2 IC.
proc n_drain {name} {
    once n_drain,$name {
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set cell [scuvi::cells::n_model $::sizes]
        set ic [dict get $::inputs target ic_n]
        set share [scuvi::size::loop_share $cell]
        set vcm [dict get [scuvi::headroom::cases [dict get $::inputs target]] nominal n_vcm]
        set lines [concat [kit_lines "N cell M3 drain of the headroom table" $corner] [list \
            "vdd vdd 0 $vdd" \
            "vdrain drain 0 [volts [expr {$vdd - 0.35}]]" \
            "vcm cm 0 $vcm"]]
        foreach k {1 2} {
            set current [expr {$k * $ic}]
            set loop [amps [expr {$share * $current}]]
            lappend lines "" \
                "ipgate_$k pgate_$k 0 [amps $current]" \
                [device x4_$k [dict get $cell M4] "shift_$k pgate_$k vdd vdd"] \
                [device x12_$k [dict get $cell M12] "pgate_$k pgate_$k shift_$k vdd"] \
                "iline_$k cgr_$k 0 $loop" \
                [device x18_$k [dict get $cell M18] "cgr_$k cgr_$k vdd vdd"] \
                "inl_$k vdd nl_$k $loop" \
                [device x9_$k [dict get $::sizes bias_lines M9] "nl_$k nl_$k 0 0"] \
                [device x1_$k [dict get $cell M1] "drain cm s_$k 0"] \
                [device x2_$k [dict get $cell M2] "drain cm s_$k 0"] \
                [device x3_$k [dict get $cell M3] "d3_$k cm s_$k 0"] \
                [device x5_$k [dict get $cell M5] "d3_$k pgate_$k vdd vdd"] \
                [device x7_$k [dict get $cell M7] "s_$k y_$k 0 0"] \
                [device x13_$k [dict get $cell M13] "y_$k cgr_$k d3_$k vdd"] \
                [device x14_$k [dict get $cell M14] "y_$k nl_$k 0 0"]
        }
        lappend lines "" ".control" "op"
        foreach k {1 2} {
            set vdsat3 [vdsat x3_$k [dict get $cell M3]]
            set vsdat5 [vdsat x5_$k [dict get $cell M5]]
            lappend lines "let d3_$k = v(d3_$k)" "echo n_d3_$k = \$&d3_$k" \
                "let low_$k = v(s_$k) + $vdsat3" "echo n_low_$k = \$&low_$k" \
                "let low_swapped_$k = v(s_$k) - $vdsat3" "echo n_low_swapped_$k = \$&low_swapped_$k" \
                "let high_$k = $vdd - $vsdat5" "echo n_high_$k = \$&high_$k" \
                "let high_swapped_$k = $vdd + $vsdat5" "echo n_high_swapped_$k = \$&high_swapped_$k"
        }
        lappend lines ".endc" ".end"
        simulate n_drain_$name n_drain.sp $lines {n_d3_1 n_d3_2 n_low_1 n_low_2 n_low_swapped_1 n_low_swapped_2 \
            n_high_1 n_high_2 n_high_swapped_1 n_high_swapped_2}
    }
}

# ngspice's P sensing node and M3 drain at one corner, at vcm = 0.1 V: the sensing node's
# ceiling VS - VSDAT1 with the drains at 0.15 V and M1's gate at the peak, 0 V, and M3's
# VS - VSDAT3 with its drain held at 0.1 V. A second copy works at 2 IC_P, and each figure
# is also given with VSDAT added, the sense swapped. The wells sit where vi_cell_p puts them.
proc p_nodes {name} {
    once p_nodes,$name {
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set triple [dict get [computed] p_cell triple]
        set target [dict get $::inputs target]
        set ic_p [expr {[dict get $target ic_n] * [dict get $target ic_p_ratio]}]
        set case [dict get [scuvi::headroom::cases $target] nominal]
        set on_source [expr {[scuvi::cells::p_well] eq "source"}]
        set lines [concat [kit_lines "P sensing node and M3 drain of the headroom table" $corner] [list \
            "vdd vdd 0 $vdd" \
            "vcm cm 0 [dict get $case p_vcm]" \
            "vgate gate 0 [expr {[dict get $case p_vcm] - [dict get $case peak]}]" \
            "vsense sense 0 0.15" \
            "vheld held 0 0.1"]]
        foreach k {1 2} {
            set current [amps [expr {$k * $ic_p}]]
            lappend lines "" \
                [device x3_$k $triple "sense cm s_$k [expr {$on_source ? "s_$k" : "vdd"}]"] \
                "isource_$k vdd s_$k $current" \
                "efollow_$k source_$k 0 s_$k 0 1" \
                [device x1_$k $triple "sense gate source_$k [expr {$on_source ? "source_$k" : "vdd"}]"] \
                [device xh_$k $triple "held cm h_$k [expr {$on_source ? "h_$k" : "vdd"}]"] \
                "iheld_$k vdd h_$k $current"
        }
        lappend lines "" ".control" "op"
        foreach k {1 2} {
            lappend lines \
                "let sense_$k = v(s_$k) - [vdsat x1_$k $triple]" "echo p_sense_$k = \$&sense_$k" \
                "let swapped_$k = v(s_$k) + [vdsat x1_$k $triple]" "echo p_sense_swapped_$k = \$&swapped_$k" \
                "let drain_$k = v(h_$k) - [vdsat xh_$k $triple]" "echo p_drain_$k = \$&drain_$k" \
                "let drain_swapped_$k = v(h_$k) + [vdsat xh_$k $triple]" "echo p_drain_swapped_$k = \$&drain_swapped_$k"
        }
        lappend lines ".endc" ".end"
        simulate p_nodes_$name p_nodes.sp $lines \
            {p_sense_1 p_sense_2 p_sense_swapped_1 p_sense_swapped_2 p_drain_1 p_drain_2 p_drain_swapped_1 p_drain_swapped_2}
    }
}

# ngspice's N sensing floor: VS set by M3 at vcm = 1.7 V and IC, plus VDSAT of M1 at a gate of 1.8 V
proc n_floor {name} {
    once n_sense,$name {
        set corner [corner $name]
        set cell [scuvi::cells::n_model $::sizes]
        set model [dict get $cell M1 model]
        set lines [list \
            "N sensing node of the headroom table, $name" \
            ".lib [scuvi::tables::library] [dict get $corner process]" \
            ".temp [dict get $corner temp]" \
            "" \
            "vcm cm 0 1.7" \
            "vgate gate 0 1.8" \
            "vdrain drain 0 1.45" \
            [device x3 [dict get $cell M3] "drain cm s 0"] \
            "isink s 0 [format %g [dict get $::inputs target ic_n]]" \
            "efollow source 0 s 0 1" \
            [device x1 [dict get $cell M1] "drain gate source 0"] \
            "" ".control" "op" \
            "let floor = v(s) + @m.x1.msky130_fd_pr__$model\[vdsat\]" \
            {echo n_floor = $&floor} ".endc" ".end"]
        set folder [file join $::runs n_sense_$name]
        set deck [write_deck [file join $folder n_sense.sp] $lines]
        dict get [scuvi::ngspice::run $deck $folder -figures {n_floor 1}] figures n_floor
    }
}

proc agreement {tool simulated tolerance} {
    set apart [expr {abs($tool - $simulated)}]
    if {$apart <= $tolerance} {
        return agrees
    }
    return [format "tool %.4f V against ngspice %.4f V, %.1f mV apart" $tool $simulated [expr {1000 * $apart}]]
}

# agreement with both figures printed under a label
proc compared {label tool simulated tolerance} {
    puts [format "%s: tool %.5f V, ngspice %.5f V" $label $tool $simulated]
    return [agreement $tool $simulated $tolerance]
}

# whether ngspice's figure moves by more than twice the tolerance from the first run to the
# second, where the second doubles the row's current or swaps its sense
proc moves {label first second tolerance} {
    set apart [expr {abs($second - $first)}]
    puts [format "%s: ngspice %.5f V, then %.5f V" $label $first $second]
    if {$apart > 2 * $tolerance} {
        return moves
    }
    return [format "ngspice moves %.1f mV, not more than twice the %.1f mV tolerance" \
        [expr {1000 * $apart}] [expr {1000 * $tolerance}]]
}

# The window of the N cell's M3 drain from the words of its row, each end to 1 mV.
proc window {words} {
    if {![regexp {^(-?[0-9.]+) to (-?[0-9.]+) V, M[35] side$} $words -> low high]} {
        error "the M3 drain row says \"$words\", not a window"
    }
    return [list $low $high]
}

# binding corner
test headroom-binding-last "the least margin is found when it comes last" -body {
    scuvi::headroom::binding {a 0.05 b 0.02}
} -result {b 0.02}

test headroom-binding-first "the least margin is found when it comes first" -body {
    scuvi::headroom::binding {b 0.02 a 0.05}
} -result {b 0.02}

test headroom-binding-negative "a negative margin beats any positive one" -body {
    scuvi::headroom::binding {a 0.3 b -0.001 c 0.0005}
} -result {b -0.001}

test headroom-binding-none "a bound that cannot be worked, margin -Inf, is the binding one" -body {
    scuvi::headroom::binding {a -0.2 b -Inf c 0.1}
} -result {b -Inf}

test headroom-binding-tie "the first corner wins a tie" -body {
    scuvi::headroom::binding {a 0.02 b 0.02}
} -result {a 0.02}

test headroom-binding-garbled "a garbled margin fails" -body {
    scuvi::headroom::binding {a 0.05 b 0.0x2}
} -returnCodes error -result "headroom: the margin at b is 0.0x2, which is not a number"

test headroom-binding-empty "no margin to pick from fails" -body {
    scuvi::headroom::binding {}
} -returnCodes error -result "headroom: no margin to pick from"

# verdict
test headroom-verdict-below "a margin 1 mV below zero fails" -body {
    scuvi::headroom::verdict -0.001
} -result fail

test headroom-verdict-above "a margin 1 mV above zero passes" -body {
    scuvi::headroom::verdict 0.001
} -result pass

test headroom-verdict-zero "a margin of zero passes" -body {
    scuvi::headroom::verdict 0
} -result pass

test headroom-verdict-garbled "a garbled margin fails" -body {
    scuvi::headroom::verdict 0.00l
} -returnCodes error -result "headroom: the margin 0.00l is not a number"

test headroom-failures-edge "a required row 0.5 mV short is listed and one 0.5 mV over is not" -body {
    scuvi::headroom::failures [hand_computed {
        nominal n_input sf_n40C_1v80 -0.0005
        nominal p_input tt_025C_1v80 0.0005
    }]
} -result {{nominal n_input sf_n40C_1v80 -0.0005}}

test headroom-failures-not-required "a row not required in its case is not listed when negative" -body {
    scuvi::headroom::failures [hand_computed {top crossover tt_025C_1v80 -0.2}]
} -result {}

# least tail VDS
test headroom-tail-linear "half the current at VDS = 0.1 V needs 0.05 V, the linear rule" -body {
    set table [scuvi::tables::table $tables nfet_01v8 [corner tt_025C_1v80]]
    set current [dict get [scuvi::tables::lookup $table 0.5 0.1 0 vgs 0.9] id_per_um]
    set vds [scuvi::headroom::tail_vds_min $table 0.5 0.9 [expr {$current / 2}]]
    expr {abs($vds - 0.05) < 1e-9 ? "0.05" : $vds}
} -result 0.05

test headroom-tail-between "a current between those at VDS = 0.1 and 0.3 V needs a VDS between them" -body {
    set table [scuvi::tables::table $tables nfet_01v8 [corner tt_025C_1v80]]
    set low [dict get [scuvi::tables::lookup $table 0.5 0.1 0 vgs 0.9] id_per_um]
    set high [dict get [scuvi::tables::lookup $table 0.5 0.3 0 vgs 0.9] id_per_um]
    set vds [scuvi::headroom::tail_vds_min $table 0.5 0.9 [expr {($low + $high) / 2}]]
    list [expr {$low < $high}] [expr {$vds > 0.1 && $vds < 0.3}]
} -result {1 1}

test headroom-tail-beyond "a current above that at the top of the VDS grid cannot be carried" -body {
    set table [scuvi::tables::table $tables nfet_01v8 [corner tt_025C_1v80]]
    set top [dict get [scuvi::tables::lookup $table 0.5 [lindex [dict get $table drains] end] 0 vgs 0.9] id_per_um]
    scuvi::headroom::tail_vds_min $table 0.5 0.9 [expr {1.01 * $top}]
} -result {}

# coverage and report
test headroom-every-corner "every row is worked at all eleven corners in both cases" -body {
    set faults {}
    set results [dict get [computed] results]
    if {[lsort [dict keys $results]] ne {nominal top}} {
        lappend faults "cases [dict keys $results]"
    }
    dict for {name figures} $results {
        if {[lsort [dict keys $figures]] ne [lsort $rows]} {
            lappend faults "$name rows [dict keys $figures]"
        }
        dict for {row at} $figures {
            if {[dict keys $at] ne $names} {
                lappend faults "$name $row corners [dict keys $at]"
            }
            dict for {corner values} $at {
                if {[lsort [dict keys $values]] ne {margin value words}
                        || ![string is double -strict [dict get $values margin]]} {
                    lappend faults "$name $row $corner $values"
                }
            }
        }
    }
    list [llength $names] $faults
} -result {11 {}}

test headroom-report-binding "every binding corner the report names is one of the eleven effects" -body {
    set text [scuvi::headroom::report [computed] $corners "design/vi_converter.sizes and design/spec.tcl"]
    set described [lmap corner $corners {scuvi::corners::describe $corner}]
    set named {}
    set strangers {}
    foreach line [split $text \n] {
        if {[regexp {^\| (\w+) \| [^|]+ \| (?:-?\d+|none) \| ([^|]+) \| (?:yes|no) \|} $line -> row binding]} {
            lappend named $row
            if {$binding ni $described} {
                lappend strangers "$row: $binding"
            }
        }
    }
    set crossed [lsort -unique [regexp -all -inline -line {^\| (?:sf|fs)_n40C_1v80 \| [^|]+ \| -40 \|} $text]]
    list [llength $named] [llength [lsort -unique $described]] $strangers $crossed
} -result {18 11 {} {{| fs_n40C_1v80 | NMOS slow, PMOS fast | -40 |} {| sf_n40C_1v80 | NMOS fast, PMOS slow | -40 |}}}

test headroom-report-generated "the report names the tool that generated it" -body {
    set text [scuvi::headroom::report [computed] $corners "design/vi_converter.sizes and design/spec.tcl"]
    string match "Generated by lib/headroom.tcl (bin/scuvi headroom) *" [lindex [split $text \n] 0]
} -result 1

# P input bound against ngspice
test headroom-p-input-binding "the P input bound at its binding corner agrees with ngspice within 25 mV" -body {
    set corner [lindex [two_least nominal p_input] 0]
    agreement [tool_value nominal p_input $corner] [p_bound $corner] 0.025
} -result agrees

test headroom-p-input-second "the P input bound at the corner of second-least margin agrees with ngspice within 25 mV" -body {
    set corner [lindex [two_least nominal p_input] 1]
    agreement [tool_value nominal p_input $corner] [p_bound $corner] 0.025
} -result agrees

test headroom-p-input-order "ngspice puts the P input bound lower at the binding corner than at the second" -body {
    lassign [two_least nominal p_input] first second
    expr {[p_bound $first] < [p_bound $second]}
} -result 1

# N sensing node against ngspice
test headroom-n-sense-binding "the N sensing floor at its binding corner agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_sense] 0]
    agreement [tool_value nominal n_sense $corner] [n_floor $corner] 0.015
} -result agrees

test headroom-n-sense-second "the N sensing floor at the corner of second-least margin agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_sense] 1]
    agreement [tool_value nominal n_sense $corner] [n_floor $corner] 0.015
} -result agrees

test headroom-n-sense-order "ngspice puts the N sensing floor higher at the binding corner than at the second" -body {
    lassign [two_least nominal n_sense] first second
    expr {[n_floor $first] > [n_floor $second]}
} -result 1

test headroom-p-input-doubled "ngspice moves the P input bound by more than 50 mV when IC_P doubles" -body {
    set corner [lindex [two_least nominal p_input] 0]
    set figures [p_side $corner]
    moves "p_input at $corner, IC_P and 2 IC_P" [dict get $figures p_bound] [dict get $figures p_doubled] 0.025
} -result moves

# N input bound against ngspice
# VGS1 from the tables over a tail VDS of a few mV, one looked-up figure as for the sensing floor
set n_input_tolerance 0.015

test headroom-n-input-binding "the N input bound at its binding corner agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_input] 0]
    compared "n_input at $corner" [tool_value nominal n_input $corner] [dict get [n_side $corner] n_bound_1] \
        $n_input_tolerance
} -result agrees

test headroom-n-input-doubled "ngspice moves the N input bound by more than 30 mV when IC doubles" -body {
    set corner [lindex [two_least nominal n_input] 0]
    set figures [n_side $corner]
    moves "n_input at $corner, IC and 2 IC" [dict get $figures n_bound_1] [dict get $figures n_bound_2] \
        $n_input_tolerance
} -result moves

# crossover against ngspice
# the difference of the two input bounds, so the sum of their tolerances
set crossover_tolerance [expr {0.025 + $n_input_tolerance}]

proc crossover {name k} {
    set p_figures [p_side $name]
    set p_high [dict get $p_figures [expr {$k == 1 ? "p_bound" : "p_doubled"}]]
    return [expr {$p_high - [dict get [n_side $name] n_bound_$k]}]
}

test headroom-crossover-binding "the crossover at its binding corner agrees with ngspice's two bounds within 40 mV" -body {
    set corner [lindex [two_least nominal crossover] 0]
    compared "crossover at $corner" [tool_value nominal crossover $corner] [crossover $corner 1] $crossover_tolerance
} -result agrees

test headroom-crossover-doubled "ngspice moves the crossover by more than 80 mV when both ICs double" -body {
    set corner [lindex [two_least nominal crossover] 0]
    moves "crossover at $corner, IC and 2 IC" [crossover $corner 1] [crossover $corner 2] $crossover_tolerance
} -result moves

# tails at mid-supply against ngspice
# The least tail VDS is a few mV and about doubles with the current, so 1 mV tells a factor
# of 2. VS at mid-supply is one VGS from the tables, as the sensing floor.
set tail_tolerance 0.001
set middle_tolerance 0.015

test headroom-n-tail-binding "the least N tail VDS at its binding corner agrees with ngspice within 1 mV" -body {
    set corner [lindex [two_least nominal n_tail] 0]
    compared "n_tail at $corner" [tool_value nominal n_tail $corner] [dict get [n_side $corner] n_tail_1] \
        $tail_tolerance
} -result agrees

test headroom-n-tail-middle "VS of the N triple at mid-supply, the rest of the N tail's margin, agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_tail] 0]
    set values [dict get [computed] results nominal n_tail $corner]
    compared "n_tail VS at $corner" [expr {[dict get $values value] + [dict get $values margin]}] \
        [dict get [n_side $corner] n_middle_1] $middle_tolerance
} -result agrees

test headroom-n-tail-doubled "ngspice moves the least N tail VDS by more than 2 mV and VS by more than 30 mV when IC doubles" -body {
    set corner [lindex [two_least nominal n_tail] 0]
    set figures [n_side $corner]
    list [moves "n_tail at $corner, IC and 2 IC" [dict get $figures n_tail_1] [dict get $figures n_tail_2] $tail_tolerance] \
        [moves "n_tail VS at $corner, IC and 2 IC" [dict get $figures n_middle_1] [dict get $figures n_middle_2] $middle_tolerance]
} -result {moves moves}

test headroom-p-tail-binding "the least P tail VSD at its binding corner agrees with ngspice within 1 mV" -body {
    set corner [lindex [two_least nominal p_tail] 0]
    compared "p_tail at $corner" [tool_value nominal p_tail $corner] [dict get [p_side $corner] p_tail_1] \
        $tail_tolerance
} -result agrees

test headroom-p-tail-middle "vdd - VS of the P triple at mid-supply, the rest of the P tail's margin, agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal p_tail] 0]
    set values [dict get [computed] results nominal p_tail $corner]
    compared "p_tail vdd - VS at $corner" [expr {[dict get $values value] + [dict get $values margin]}] \
        [dict get [p_side $corner] p_middle_1] $middle_tolerance
} -result agrees

test headroom-p-tail-doubled "ngspice moves the least P tail VSD by more than 2 mV and vdd - VS by more than 30 mV when IC_P doubles" -body {
    set corner [lindex [two_least nominal p_tail] 0]
    set figures [p_side $corner]
    list [moves "p_tail at $corner, IC_P and 2 IC_P" [dict get $figures p_tail_1] [dict get $figures p_tail_2] $tail_tolerance] \
        [moves "p_tail vdd - VS at $corner, IC_P and 2 IC_P" [dict get $figures p_middle_1] [dict get $figures p_middle_2] $middle_tolerance]
} -result {moves moves}

test headroom-p-tail-verdict "ngspice gives the P tail row at its binding corner the tool's verdict" -body {
    set corner [lindex [two_least nominal p_tail] 0]
    set figures [p_side $corner]
    set margin [expr {[dict get $figures p_middle_1] - [dict get $figures p_tail_1]}]
    puts [format "p_tail margin at %s: tool %.5f V, ngspice %.5f V" $corner \
        [dict get [computed] results nominal p_tail $corner margin] $margin]
    expr {[scuvi::headroom::verdict $margin] eq [scuvi::headroom::verdict [dict get [computed] results nominal p_tail $corner margin]]}
} -result 1

# P sensing node and M3 drain against ngspice
# VS less a VSDAT from the tables, as the N sensing floor. Doubling IC_P moves these figures
# by only 6 to 7 mV, as VSDAT at the fixed gate falls by nearly what VS gains, so the case
# that shows the tolerance tells them apart is the swapped sense.
set p_node_tolerance 0.015

test headroom-p-sense-binding "the P sensing ceiling at its binding corner agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal p_sense] 0]
    compared "p_sense at $corner" [tool_value nominal p_sense $corner] [dict get [p_nodes $corner] p_sense_1] \
        $p_node_tolerance
} -result agrees

test headroom-p-sense-swapped "ngspice moves the P sensing ceiling by more than 30 mV when VSDAT is added" -body {
    set corner [lindex [two_least nominal p_sense] 0]
    set figures [p_nodes $corner]
    moves "p_sense at $corner, VS - VSDAT and VS + VSDAT" [dict get $figures p_sense_1] \
        [dict get $figures p_sense_swapped_1] $p_node_tolerance
} -result moves

test headroom-p-m3-drain-binding "the P M3 drain ceiling at its binding corner agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal p_m3_drain] 0]
    compared "p_m3_drain at $corner" [tool_value nominal p_m3_drain $corner] [dict get [p_nodes $corner] p_drain_1] \
        $p_node_tolerance
} -result agrees

test headroom-p-m3-drain-swapped "ngspice moves the P M3 drain ceiling by more than 30 mV when VSDAT is added" -body {
    set corner [lindex [two_least nominal p_m3_drain] 0]
    set figures [p_nodes $corner]
    moves "p_m3_drain at $corner, VS - VSDAT and VS + VSDAT" [dict get $figures p_drain_1] \
        [dict get $figures p_drain_swapped_1] $p_node_tolerance
} -result moves

# N M3 drain against ngspice
# The drain is vdd - VSG18 + VSG13, two looked-up figures, so twice the sensing floor's
# tolerance. The tool takes M13 at a VSD of 0.5 V, where the loop leaves it nearer 0.9 V.
# Each end of the window is one figure, VS + VDSAT3 or vdd - VSDAT5.
set n_drain_tolerance 0.03
set window_tolerance 0.015

test headroom-n-m3-drain-binding "the N M3 drain at its binding corner agrees with ngspice within 30 mV" -body {
    set corner [lindex [two_least nominal n_m3_drain] 0]
    compared "n_m3_drain at $corner" [tool_value nominal n_m3_drain $corner] [dict get [n_drain $corner] n_d3_1] \
        $n_drain_tolerance
} -result agrees

test headroom-n-m3-drain-doubled "ngspice moves the N M3 drain by more than 60 mV when IC doubles" -body {
    set corner [lindex [two_least nominal n_m3_drain] 0]
    set figures [n_drain $corner]
    moves "n_m3_drain at $corner, IC and 2 IC" [dict get $figures n_d3_1] [dict get $figures n_d3_2] $n_drain_tolerance
} -result moves

test headroom-n-m3-drain-low "the low end of the N M3 drain window, VS + VDSAT3, agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_m3_drain] 0]
    set low [lindex [window [dict get [computed] results nominal n_m3_drain $corner words]] 0]
    compared "n_m3_drain low end at $corner" $low [dict get [n_drain $corner] n_low_1] $window_tolerance
} -result agrees

test headroom-n-m3-drain-high "the high end of the N M3 drain window, vdd - VSDAT5, agrees with ngspice within 15 mV" -body {
    set corner [lindex [two_least nominal n_m3_drain] 0]
    set high [lindex [window [dict get [computed] results nominal n_m3_drain $corner words]] 1]
    compared "n_m3_drain high end at $corner" $high [dict get [n_drain $corner] n_high_1] $window_tolerance
} -result agrees

test headroom-n-m3-drain-window-swapped "ngspice moves each end of the N M3 drain window by more than 30 mV when its VDSAT is swapped" -body {
    set corner [lindex [two_least nominal n_m3_drain] 0]
    set figures [n_drain $corner]
    list [moves "n_m3_drain low end at $corner, VS + VDSAT3 and VS - VDSAT3" [dict get $figures n_low_1] \
            [dict get $figures n_low_swapped_1] $window_tolerance] \
        [moves "n_m3_drain high end at $corner, vdd - VSDAT5 and vdd + VSDAT5" [dict get $figures n_high_1] \
            [dict get $figures n_high_swapped_1] $window_tolerance]
} -result {moves moves}

test headroom-window-garbled "words of the M3 drain row that give no window fail" -body {
    window "1.244 to V, M3 side"
} -returnCodes error -result {the M3 drain row says "1.244 to V, M3 side", not a window}

# failing inputs
test headroom-no-tables "a missing tables folder fails and names the table" -body {
    scuvi::headroom::compute [file join $runs no_tables] $corners $sizes $inputs
} -returnCodes error \
    -result "tables: no table at [file join $runs no_tables tt_025C_1v80 nfet_01v8.tab]; run bin/scuvi tables"

test headroom-m1-wide "sizes whose M1 has 2 um fingers fail and name M1" -body {
    set wide [scuvi::sizes::read [file join $cases headroom_m1_wide.sizes]]
    scuvi::headroom::compute $tables $corners $wide $inputs
} -returnCodes error -result "size: M1 has 2 um fingers, not the 1 um that the tables sweep"

cleanupTests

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

# ngspice's P input bound: the vcm at which the P tail, its gate at 0.15 V, falls to 3 IC_P
proc p_bound {name} {
    once p_input,$name {
        set corner [corner $name]
        set vdd [dict get $corner vdd]
        set tail [dict get $::sizes vi_cell_p M7]
        set triple [dict get [computed] p_cell triple]
        set target [dict get $::inputs target]
        set current [expr {3 * [dict get $target ic_n] * [dict get $target ic_p_ratio]}]
        set lines [list \
            "P input bound of the headroom table, $name" \
            ".lib [scuvi::tables::library] [dict get $corner process]" \
            ".temp [dict get $corner temp]" \
            "" \
            "vdd vdd 0 $vdd" \
            "vsense vdd top 0" \
            "vgate gate 0 0.15" \
            "vdrain drain 0 0.15" \
            "vcm cm 0 0" \
            [device xtail $tail "s gate top vdd"]]
        foreach index {1 2 3} {
            lappend lines [device x$index $triple "drain cm s vdd"]
        }
        lappend lines "" ".control" "dc vcm 0 $vdd 0.001" \
            "meas dc bound when i(vsense)=[format %g $current]" \
            {echo p_bound = $&bound} ".endc" ".end"
        set folder [file join $::runs p_input_$name]
        set deck [write_deck [file join $folder p_input.sp] $lines]
        dict get [scuvi::ngspice::run $deck $folder -figures {p_bound 1}] figures p_bound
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

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::flatness
package require scuvi::converter
package require scuvi::corners
package require scuvi::check
package require scuvi::ngspice

set flatness_runs [file join $root build tests flatness]
file delete -force $flatness_runs
set flatness_corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
set flatness_typical [lindex $flatness_corners 0]

# A stand-in for the sign-off run folder, with one study log per corner.
proc flatness_run {name logs} {
    set folder [file join $::flatness_runs $name]
    dict for {corner text} $logs {
        set path [file join $folder spec gm_flatness $corner run.log]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc flatness_log {n p ratio} {
    return "gm_us = $p at vcm 0.5 V\ngm_us = $n at vcm 1.3 V\ngm_ratio = $ratio\n"
}

proc flatness_corner {name} {
    return [list [dict create name $name process tt vdd 1.8 temp 25]]
}

# ratio
test flatness-ratio-both "where both paths are on both count" -body {
    format %.6f [scuvi::flatness::ratio {0.5 {off 40e-6} 0.9 {44e-6 40e-6} 1.3 {42e-6 off}}]
} -result 1.100000

test flatness-ratio-order "the ratio is the same with the larger gm on either path" -body {
    list [format %.6f [scuvi::flatness::ratio {0.5 {off 40e-6} 1.3 {46e-6 off}}]] \
        [format %.6f [scuvi::flatness::ratio {0.5 {off 46e-6} 1.3 {40e-6 off}}]]
} -result {1.150000 1.150000}

test flatness-ratio-dead "a point where both paths are off fails" -body {
    scuvi::flatness::ratio {0.5 {off 40e-6} 0.9 {off off}}
} -returnCodes error -result "flatness: both paths are off at vcm = 0.9 V"

test flatness-ratio-negative "a negative path gm fails" -body {
    scuvi::flatness::ratio {0.5 {off 40e-6} 0.9 {-4e-6 40e-6}}
} -returnCodes error -result "flatness: a path gives gm = -4e-6 at vcm = 0.9 V"

# worst
test flatness-worst-order "the larger ratio is the worst in either order" -body {
    list [scuvi::flatness::worst {a 1.05 b 1.12}] [scuvi::flatness::worst {b 1.12 a 1.05}]
} -result {{b 1.12} {b 1.12}}

test flatness-worst-garbled "a ratio that is not a number fails" -body {
    scuvi::flatness::worst {a 1.05 b none}
} -returnCodes error -result "flatness: the ratio at b is none, not a number"

# study logs
test flatness-study-read "the study's gm at each vcm and its ratio" -body {
    set folder [flatness_run read [dict create tt_025C_1v80 [flatness_log 47.2 47.5 1.0074]]]
    set figures [dict get [scuvi::flatness::study $folder [flatness_corner tt_025C_1v80]] tt_025C_1v80]
    list [format %.4g [scuvi::flatness::at $figures 1.3]] [format %.4g [scuvi::flatness::at $figures 0.5]] \
        [dict get $figures ratio]
} -cleanup {
    unset -nocomplain folder figures
} -result {4.72e-05 4.75e-05 1.0074}

test flatness-study-missing "a corner without its log fails" -body {
    scuvi::flatness::study [flatness_run missing {}] [flatness_corner tt_025C_1v80]
} -returnCodes error -match glob -result "flatness: the sign-off run has no gm_flatness log at tt_025C_1v80 *"

test flatness-study-garbled "a gm line that is not a number fails" -body {
    set folder [flatness_run garbled [dict create tt_025C_1v80 "gm_us = nan at vcm 0.5 V\ngm_ratio = 1.0\n"]]
    scuvi::flatness::study $folder [flatness_corner tt_025C_1v80]
} -cleanup {
    unset -nocomplain folder
} -returnCodes error -match glob -result "flatness: the gm_flatness log at tt_025C_1v80 has the line \"gm_us = nan at vcm 0.5 V\"*"

test flatness-study-no-ratio "a log without its ratio fails" -body {
    set folder [flatness_run no_ratio [dict create tt_025C_1v80 "gm_us = 47 at vcm 0.5 V\n"]]
    scuvi::flatness::study $folder [flatness_corner tt_025C_1v80]
} -cleanup {
    unset -nocomplain folder
} -returnCodes error -match glob -result "flatness: the gm_flatness log at tt_025C_1v80 holds 0 ratios*"

test flatness-study-point "a vcm that the study did not sweep fails" -body {
    scuvi::flatness::at {gm {0.500 4.7e-5} ratio 1.0} 0.9
} -returnCodes error -result "flatness: the study has no gm at vcm = 0.9 V"

# compare
test flatness-compare-edges "a path 4.9 % off agrees and one 5.1 % off does not, high or low" -body {
    set figures {gm {0.500 40e-6 1.300 40e-6} ratio 1.0}
    list [lmap row [scuvi::flatness::compare {0.5 {off 41.96e-6} 1.3 {38.04e-6 off}} $figures 1.3 0.5] {lindex $row end}] \
        [lmap row [scuvi::flatness::compare {0.5 {off 42.04e-6} 1.3 {37.96e-6 off}} $figures 1.3 0.5] {lindex $row end}]
} -cleanup {
    unset -nocomplain figures
} -result {{1 1} {0 0}}

test flatness-compare-off "a path predicted off at the middle of its span fails" -body {
    scuvi::flatness::compare {0.5 {off 40e-6} 1.3 {off off}} {gm {0.500 40e-6 1.300 40e-6} ratio 1.0} 1.3 0.5
} -returnCodes error -result "flatness: the n path is predicted off at vcm = 1.3 V, the middle of its span"

# on the committed design
set flatness_sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set flatness_bias [scuvi::size::bias [file join $root design vi_converter.bias]]
set flatness_inputs [scuvi::size::biased [scuvi::size::inputs [file join $root design spec.tcl]] $flatness_bias]
set flatness_tables [scuvi::size::corner_tables [file join $root build tables] $flatness_typical]

test flatness-paths-design "at tt the N path is off at vcm 0.1 V and the P path at 1.7 V, the N path gives the landed 48.0 uS within 1 % at 1.3 V and the P path meets it at 0.5 V" -body {
    set low [scuvi::flatness::paths $flatness_tables $flatness_sizes $flatness_bias 0.1 1.8]
    set high [scuvi::flatness::paths $flatness_tables $flatness_sizes $flatness_bias 1.7 1.8]
    set n [lindex [scuvi::flatness::paths $flatness_tables $flatness_sizes $flatness_bias 1.3 1.8] 0]
    set p [lindex [scuvi::flatness::paths $flatness_tables $flatness_sizes $flatness_bias 0.5 1.8] 1]
    list [lindex $low 0] [lindex $high 1] [expr {abs($n / 48.0e-6 - 1) < 0.01}] \
        [expr {abs($p / $n - 1) <= [dict get $flatness_inputs paths tolerance]}]
} -cleanup {
    unset -nocomplain low high n p
} -result {off off 1 1}

test flatness-copy-ratio "both sensing inputs copy at the design's copy scale" -body {
    list [scuvi::flatness::copy_ratio $flatness_sizes current_sense_n] [scuvi::flatness::copy_ratio $flatness_sizes current_sense_p]
} -result {0.25 0.25}

test flatness-supply-unknown "a cell without a budget path fails" -body {
    scuvi::flatness::supply_count $flatness_tables $flatness_sizes $flatness_inputs $flatness_bias {vi_cell_n vi_cell_q}
} -returnCodes error -result "flatness: the budget counts no path of vi_cell_q"

# The study's offset cases take 3 sigma of the offset between the cells as the sizing wrote it.
test flatness-offset-bias "the offset cases' 3 sigma is the bias file's within 0.01 mV" -body {
    set channel [open [file join $root benches gm_flatness_cases.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^let offset_sigma = ([0-9.]+)m/3$} $text -> millivolts]} {
        error "benches/gm_flatness_cases.sp sets no offset_sigma as a third of a 3 sigma in mV"
    }
    expr {abs($millivolts - 1e3 * [dict get $flatness_bias offset_3sigma]) < 0.01}
} -cleanup {
    unset -nocomplain channel text millivolts
} -result 1

# The study's drawn parts at vin = 0 and vcm = 0.9 V on the schematic netlists at tt, as a second
# simulation of the tool's count of the same paths.
test flatness-supply-ngspice "the study's supply current at zero input is the tool's count within 5 %" -body {
    set cells {vi_cell_n vi_cell_p current_sense_n current_sense_p bias_lines}
    set channel [open [file join $root benches gm_flatness.sp] r]
    set text [read $channel]
    close $channel
    set circuit [string range $text 0 [expr {[string first ".control" $text] - 1}]]
    set bench [file join $flatness_runs supply bench.sp]
    file mkdir [file dirname $bench]
    set channel [open $bench w]
    puts $channel "${circuit}.control\nop\nlet idd_ua = -1e6*i(vdd)\nprint idd_ua\n.endc\n.end"
    close $channel
    set netlist ""
    foreach cell $cells {
        set channel [open [file join $root cells $cell.spice] r]
        append netlist [read $channel]
        close $channel
    }
    set deck [file join $flatness_runs supply supply.sp]
    scuvi::netlist::write $deck [scuvi::check::around $bench supply "tests/flatness.test from benches/gm_flatness.sp" \
        $flatness_typical $netlist]
    set measured [dict get [scuvi::ngspice::run $deck [file join $flatness_runs supply run] -figures {idd_ua 1} \
        -root $root -params {vcm 0.9}] figures idd_ua]
    set counted [expr {1e6 * [scuvi::flatness::supply_count $flatness_tables $flatness_sizes $flatness_inputs $flatness_bias $cells]}]
    list [expr {abs($counted / $measured - 1) <= 0.05}] [format "%.2f against %.2f uA" $counted $measured]
} -cleanup {
    unset -nocomplain cells channel text circuit bench netlist cell deck measured counted
} -match glob -result {1 *}

cleanupTests

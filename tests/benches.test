package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::ngspice
package require scuvi::check

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests benches]
file delete -force $runs

proc figures {name folder figures args} {
    set result [scuvi::ngspice::run [file join $::cases $name.sp] [file join $::runs $folder] \
        -figures $figures {*}$args]
    return [dict get $result figures]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# thd
test thd-third "1 % of third harmonic reads 1.00 %" -body {
    set thd [dict get [figures thd_synthetic third {thd_pct 1}] thd_pct]
    near $thd 1.0 0.05
} -result 1

test thd-second-third "1 % of second and 1 % of third harmonic read 1.414 %" -body {
    set thd [dict get [figures thd_synthetic second_third {thd_pct 1} -params {second 0.01}] thd_pct]
    near $thd 1.414 0.05
} -result 1

test thd-pure "a pure sine reads under 0.01 %" -body {
    set thd [dict get [figures thd_synthetic pure {thd_pct 1} -params {third 0}] thd_pct]
    expr {$thd < 0.01}
} -result 1

test thd-coarse "a window of 128 steps a period fails" -body {
    figures thd_coarse coarse {thd_pct 1}
} -returnCodes error -match glob -result "*thd_coarse.sp: ngspice exited with status 1, *holds 1280 steps*"

# gm
test gm-rising "gm rising with vcm gives its own ratio and signed values" -body {
    set found [figures ngspice_gm_standin rising {gm_us 21 gm_ratio 1}]
    set gm [dict get $found gm_us]
    list [near [lindex $gm 0] 50.29 0.01] [near [lindex $gm end] 54.99 0.01] \
        [near [dict get $found gm_ratio] [expr {54.99 / 50.29}] 1e-4]
} -result {1 1 1}

test gm-falling "gm falling with vcm gives its own ratio" -body {
    set found [figures ngspice_gm_standin falling {gm_us 21 gm_ratio 1} -params {slope -0.1}]
    set gm [dict get $found gm_us]
    list [near [lindex $gm 0] 43.71 0.01] [near [lindex $gm end] 39.01 0.01] \
        [near [dict get $found gm_ratio] [expr {43.71 / 39.01}] 1e-4]
} -result {1 1 1}

test gm-zero "zero gm fails the run" -body {
    figures ngspice_gm_standin zero {gm_us 21 gm_ratio 1} -params {gain 0}
} -returnCodes error -match glob -result "*exited with status 1, *gm is zero or negative*"

test gm-negative "negative gm fails the run" -body {
    figures ngspice_gm_standin negative {gm_us 21 gm_ratio 1} -params {gain -47u}
} -returnCodes error -match glob -result "*exited with status 1, *gm is zero or negative*"

test gm-crossing "gm that turns negative within the sweep fails the run" -body {
    figures ngspice_gm_standin crossing {gm_us 21 gm_ratio 1} -params {slope -0.8}
} -returnCodes error -match glob -result "*exited with status 1, *gm is zero or negative*"

# step response
test ring-decaying "a decaying ring passes with a small ratio and its overshoot" -body {
    set found [figures ngspice_ring_standin decaying {ring_ratio 1 overshoot_pct 1}]
    list [expr {[dict get $found ring_ratio] < 0.005}] [near [dict get $found overshoot_pct] 52.7 1.5]
} -result {1 1}

test ring-oscillating "a sustained oscillation gives a ratio near 2" -body {
    set found [figures ngspice_ring_standin oscillating {ring_ratio 1 overshoot_pct 1} -params {resistance 0}]
    near [dict get $found ring_ratio] 2.0 0.05
} -result 1

test ring-still "a response that does not move fails the run" -body {
    figures ngspice_ring_standin still {ring_ratio 1 overshoot_pct 1} -params {gain 0}
} -returnCodes error -match glob -result "*exited with status 1, *does not move*"

# step bench on the schematic netlist
proc step_deck {name netlist} {
    set corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
    set path [file join $::runs $name $name.sp]
    scuvi::netlist::write $path [scuvi::check::around [file join $::root benches vi_cell_n_step.sp] \
        $name "tests/benches.test from benches/vi_cell_n_step.sp" $corner $netlist]
    return $path
}

proc step_overshoot {name netlist} {
    set result [scuvi::ngspice::run [step_deck $name $netlist] [file join $::runs $name] \
        -figures {ring_ratio 6 overshoot_pct 3} -root $::root]
    return [dict get $result figures]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test step-compensated "the tail loop as sized overshoots by under 15 % at tt, 25 C" -body {
    set found [step_overshoot step_compensated [read_file [file join $root cells vi_cell_n.spice]]]
    list [llength [lmap value [dict get $found overshoot_pct] {expr {$value > 2 && $value < 15 ? 1 : [continue]}}]] \
        [llength [lmap value [dict get $found ring_ratio] {expr {$value < 0.05 ? 1 : [continue]}}]]
} -result {3 6}

test step-uncompensated "without M11 the tail loop overshoots by over 15 % at every vcm" -body {
    set copy [file join $runs step_uncompensated_netlist vi_cell_n.spice]
    file mkdir [file dirname $copy]
    file copy -force [file join $root cells vi_cell_n.spice] $copy
    exec patch -s $copy [file join $cases step_no_compensation.patch]
    set netlist [read_file $copy]
    set found [step_overshoot step_uncompensated $netlist]
    list [regexp -line {^XM11 } $netlist] \
        [llength [lmap value [dict get $found overshoot_pct] {expr {$value > 15 ? 1 : [continue]}}]]
} -result {0 3}

# cell benches as signoff reads them
foreach bench {gm thd step} {
    test bench-$bench "the $bench bench of vi_cell_n is a plain deck around xdut" -body {
        set channel [open [file join $root benches vi_cell_n_$bench.sp] r]
        set text [read $channel]
        close $channel
        set lines [split $text \n]
        list \
            [regexp {^[a-z]} [lindex $lines 0]] \
            [regexp -nocase -line {^\s*\.(lib|inc)} $text] \
            [regexp -line {^vdd vdd 0 \{vdd\}$} $text] \
            [regexp -line {^xdut vdd 0 inp inn vcm out1 out2 ibias vi_cell_n$} $text] \
            [regexp -all -line {^\.control$} $text] \
            [regexp -line {^\.end$} [lindex $lines end-1]]
    } -result {1 0 1 1 1 1}
}

cleanupTests

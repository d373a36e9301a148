package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests p_thd]
file delete -force $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::p_thd
package require scuvi::corners
package require scuvi::sizes

set bench [file join $root benches p_triple_thd.sp]
set sizes [scuvi::sizes::read [file join $cases sizes_p_cell.sizes]]
set triple [scuvi::p_thd::triple $sizes]
set corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]

proc corner {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc device_line {text device} {
    return [lsearch -all -inline -regexp [split $text \n] "^X$device\\s"]
}

set parameters "ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1"
set clean_lines [list \
    "XM1 out1 inp s s sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=4 $parameters" \
    "XM2 out2 inn s s sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=4 $parameters" \
    "XM3 d3 vcm s s sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=4 $parameters"]

# sizes
test p_thd-triple "the triple takes M1, M2 and M3 of vi_cell_p and leaves M7 out" -body {
    list [dict keys $triple] [dict get $triple M3]
} -result {{M1 M2 M3} {model pfet_01v8_lvt w 2 l 4 fingers 4}}

test p_thd-no-cell "sizes without vi_cell_p fail" -body {
    scuvi::p_thd::triple [dict remove $sizes vi_cell_p]
} -returnCodes error -result "p_thd: the sizes hold no cell vi_cell_p"

test p_thd-no-m3 "sizes of vi_cell_p without M3 fail" -body {
    set changed $sizes
    dict unset changed vi_cell_p M3
    scuvi::p_thd::triple $changed
} -returnCodes error -result "p_thd: the sizes of vi_cell_p lack device M3"

test p_thd-nmos "an NMOS in the triple fails" -body {
    set changed $sizes
    dict set changed vi_cell_p M2 model nfet_01v8_lvt
    scuvi::p_thd::triple $changed
} -returnCodes error -result "p_thd: M2 of vi_cell_p is nfet_01v8_lvt, not a PMOS of the kit (pfet_01v8, pfet_01v8_lvt)"

test p_thd-no-fingers "a device without a finger count fails" -body {
    set changed $sizes
    dict unset changed vi_cell_p M1 fingers
    scuvi::p_thd::triple $changed
} -returnCodes error -result "p_thd: M1 of vi_cell_p lacks fingers"

test p_thd-current "a bias current given in uA rather than A fails" -body {
    scuvi::p_thd::run $root $sizes 3 [file join $runs current]
} -returnCodes error -result "p_thd: IC_P = 3 is not a bias current in A between 0 and 1 mA"

# decks
test p_thd-instances "the instance lines are written as lib/netlist.tcl writes them" -body {
    split [string trimright [scuvi::p_thd::instances $triple] \n] \n
} -result $clean_lines

test p_thd-doubled "doubled gives M3 twice its fingers and leaves M1 and M2 alone" -body {
    set doubled [scuvi::p_thd::doubled $triple]
    set lines [split [string trimright [scuvi::p_thd::instances $doubled] \n] \n]
    list [dict get $doubled M3] [expr {[dict get $doubled M1] eq [dict get $triple M1]}] \
        [expr {[dict get $doubled M2] eq [dict get $triple M2]}] \
        [expr {[lrange $lines 0 1] eq [lrange $clean_lines 0 1]}] [lindex $lines 2]
} -result [list {model pfet_01v8_lvt w 2 l 4 fingers 8} 1 1 1 \
    "XM3 d3 vcm s s sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1"]

test p_thd-deck "the deck at one corner holds the corner's models, the triple, the ideal loop and vcm = 0.3 V" -body {
    set deck [scuvi::p_thd::deck $bench [corner fs_125C_1v80] clean [scuvi::p_thd::instances $triple]]
    set lines [split $deck \n]
    set models [scuvi::tables::models [corner fs_125C_1v80]]
    set after [expr {2 + [llength $models]}]
    list [lindex $lines 0] [lindex $lines 1] [expr {[lrange $lines 2 [expr {$after - 1}]] eq $models}] \
        [lindex $models 0] [lindex $models end] \
        [expr {[lrange $lines $after [expr {$after + 2}]] eq $clean_lines}] \
        [expr {".param vcm = 0.3" in $lines}] [expr {".param ic_p = 3u" in $lines}] \
        [expr {"vdd vdd 0 {vdd}" in $lines}] [expr {"vcm vcm 0 {vcm}" in $lines}] \
        [expr {"vin vin 0 sin(0 0.2 10k)" in $lines}] \
        [expr {"vo1 out1 0 0.15" in $lines}] [expr {"vo2 out2 0 0.15" in $lines}] [expr {"vd3 d3 0 0.1" in $lines}] \
        [expr {"bloop ctrl 0 i = 300*(i(vd3) - {ic_p})" in $lines}] [expr {"cloop ctrl 0 1p" in $lines}] \
        [expr {"btail vdd s i = 1u*v(ctrl)" in $lines}] \
        [expr {"let thd_signal = i(vo1) - i(vo2)" in $lines}] \
        [expr {"source \$ROOT/benches/thd.ctl" in $lines}] \
        [regexp -nocase {drain nodes are ideal} $deck] [regexp -nocase {tail loop is ideal} $deck] \
        [llength [lsearch -all $lines .control]] [lindex $lines end-1]
} -result [list \
    "P input triple THD at 0.4 Vpp differential and 10 kHz, ideal drain nodes and tail loop, fs_125C_1v80, as sized" \
    "* generated by lib/p_thd.tcl from benches/p_triple_thd.sp" \
    1 "* the section fs of [scuvi::tables::library]" {.temp 125} \
    1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 .end]

test p_thd-deck-label "the doubled deck says so on its title line" -body {
    set deck [scuvi::p_thd::deck $bench [corner ss_n40C_1v80] doubled \
        [scuvi::p_thd::instances [scuvi::p_thd::doubled $triple]]]
    list [lindex [split $deck \n] 0] [device_line $deck M3]
} -match glob -result [list \
    "P input triple THD at 0.4 Vpp differential and 10 kHz, ideal drain nodes and tail loop, ss_n40C_1v80, M3 doubled" \
    "{XM3 d3 vcm s s sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=8 *}"]

test p_thd-job "a job passes the corner's vdd, vcm = 0.3 V and IC_P, and asks for each figure once" -body {
    lrange [scuvi::p_thd::job $root [corner tt_025C_1v80] deck.sp folder 4.5e-6] 2 end
} -result [list -figures {thd_pct 1 i3_ua 1 i3_deviation_pct 1} -root $root -params {vdd 1.8 vcm 0.3 ic_p 4.5e-6}]

# failed runs
proc case_job {name} {
    return [scuvi::p_thd::job $::root [corner tt_025C_1v80] [file join $::cases $name.sp] \
        [file join $::runs $name] 3e-6]
}

test p_thd-run-fails "a deck whose ngspice run fails fails the batch" -body {
    scuvi::p_thd::execute [list [case_job p_thd_short_window]] {{tt_025C_1v80 clean}}
} -returnCodes error -match glob -result "ngspice: *p_thd_short_window.sp: ngspice exited with status 1, *THD window holds 1280 steps*"

test p_thd-run-no-thd "a deck that prints no thd_pct fails the batch" -body {
    scuvi::p_thd::execute [list [case_job p_thd_no_thd]] {{tt_025C_1v80 clean}}
} -returnCodes error -match glob -result "ngspice: *p_thd_no_thd.sp: figure thd_pct was not printed"

# report
proc figures {thd i3 deviation} {
    return [dict create thd_pct $thd i3_ua $i3 i3_deviation_pct $deviation]
}

proc results {} {
    set results [dict create]
    set index 0
    foreach corner $::corners {
        incr index
        dict set results [dict get $corner name] clean [figures [expr {0.05 * $index}] 3.0 0.01]
        dict set results [dict get $corner name] doubled [figures [expr {0.1 * $index}] 3.0 0.02]
    }
    return $results
}

test p_thd-report "the report lists every corner, says that the drains and the loop are ideal, and names the largest THD" -body {
    set results [results]
    dict set results fs_125C_1v80 clean [figures 1.2 2.999 0.05]
    set text [scuvi::p_thd::report $results $corners $triple 3e-6 tests/cases/sizes_p_cell.sizes]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\| [a-z]{2}_\w+_1v80 \|}]] \
        [lsearch -inline $lines {| fs_125C_1v80 *}] \
        [regexp {ideal drain nodes and an ideal tail loop} $text] \
        [regexp {within 0\.050 % of IC_P} $text] \
        [regexp {under 1 % at 10 of the 11 corners and at or over it at fs_125C_1v80\.} $text] \
        [regexp {largest THD as sized is 1\.200 % at fs_125C_1v80\.} $text] \
        [regexp {between 0\.100 and 1\.100 %} $text]
} -result [list "Generated by lib/p_thd.tcl from tests/cases/sizes_p_cell.sizes." 11 \
    "| fs_125C_1v80 | NMOS slow, PMOS fast | 125 | 1.200 | 1.100 | 2.999 | 3.000 |" 1 1 1 1 1]

test p_thd-report-loop "a run whose loop left M3 over 1 % from IC_P fails the report" -body {
    set results [results]
    dict set results ss_125C_1v80 doubled [figures 0.5 3.0 1.5]
    scuvi::p_thd::report $results $corners $triple 3e-6 tests/cases/sizes_p_cell.sizes
} -returnCodes error -result "p_thd: the ideal loop of the doubled run at ss_125C_1v80 left M3 1.500 % from IC_P, more than 1.0 %, so its THD is not the triple's"

test p_thd-report-missing "a corner without its doubled run fails the report" -body {
    set results [results]
    dict unset results sf_n40C_1v80 doubled
    scuvi::p_thd::report $results $corners $triple 3e-6 tests/cases/sizes_p_cell.sizes
} -returnCodes error -result "p_thd: the doubled run at sf_n40C_1v80 has no thd_pct"

test p_thd-report-garbled "a figure that is not a number fails the report" -body {
    set results [results]
    dict set results tt_n40C_1v80 clean thd_pct nan
    scuvi::p_thd::report $results $corners $triple 3e-6 tests/cases/sizes_p_cell.sizes
} -returnCodes error -result "p_thd: thd_pct of the clean run at tt_n40C_1v80 is nan, which is not a number"

test p_thd-report-extra "a result for a corner outside the specification fails the report" -body {
    set results [results]
    dict set results ff_n40C_1v62 clean [figures 0.1 3.0 0.01]
    scuvi::p_thd::report $results $corners $triple 3e-6 tests/cases/sizes_p_cell.sizes
} -returnCodes error -result "p_thd: result for ff_n40C_1v62, which is not a corner of the specification"

# command
test p_thd-option "an unknown option fails with the usage" -body {
    scuvi::p_thd::main $root --corners tt
} -returnCodes error -match glob -result "p_thd: unknown option --corners; usage: p_thd *"

# real run
# ngspice's fourier takes the last period of the same transient, sampled afresh on its own grid,
# which is a second computation of the THD that the bench's ten-period DFT must agree with.
test p_thd-tt-run "the THD at tt 25 C agrees with ngspice's fourier of the last period, and the loop holds M3 at IC_P" -body {
    set corner [corner tt_025C_1v80]
    set folder [file join $runs tt_025C_1v80_clean]
    set path [file join $folder tt_025C_1v80_clean.sp]
    set deck [scuvi::p_thd::deck $bench $corner clean [scuvi::p_thd::instances $triple]]
    set marker "source \$ROOT/benches/thd.ctl"
    if {[string first $marker $deck] < 0} {
        error "the deck does not source thd.ctl"
    }
    scuvi::netlist::write $path [string map [list $marker "fourier 10k thd_signal\n$marker"] $deck]
    set result [scuvi::ngspice::run {*}[scuvi::p_thd::job $root $corner $path $folder 3e-6]]
    set thd [lindex [dict get $result figures thd_pct] 0]
    set i3 [lindex [dict get $result figures i3_ua] 0]
    set channel [open [dict get $result log] r]
    set log [read $channel]
    close $channel
    if {![regexp {Fourier analysis for thd_signal:\s+No\. Harmonics: 10, THD: ([-+0-9.eE]+) %} $log -> fourier]} {
        error "the log holds no fourier THD of thd_signal"
    }
    list [expr {$thd > 0.05 && $thd < 5}] [expr {abs($thd / $fourier - 1) < 0.1}] \
        [expr {abs($i3 / 3.0 - 1) < 0.01}] [expr {[lindex [dict get $result figures i3_deviation_pct] 0] < 1}]
} -result {1 1 1 1}

cleanupTests

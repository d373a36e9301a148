package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests check]
file delete -force $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::check
package require scuvi::corners
package require scuvi::sizes
package require scuvi::size
package require scuvi::ngspice

# the loop decks and reports take the nominal currents of the committed bias file, as main sets them
set bias_path [file join $root design vi_converter.bias]
set ::scuvi::check::ic [dict get [scuvi::size::bias $bias_path] ic_n]
# A bias file without the loop currents fails check-loop-bias, and the loop decks then refuse
# to run, so the error is caught here to let the other tests of the file run.
catch {scuvi::check::loop_bias $bias_path}

proc corner {name process temp} {
    return [dict create name $name process $process vdd 1.8 temp $temp]
}

set three [list \
    [corner tt_025C_1v80 tt 25] \
    [corner sf_n40C_1v80 sf -40] \
    [corner fs_125C_1v80 fs 125]]

# corners
test check-corners "the corners come from the limits file in its order" -body {
    set corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners end] name] \
        [lsort -unique [lmap corner $corners {dict get $corner process}]]
} -result {11 tt_025C_1v80 fs_125C_1v80 {ff fs sf ss tt}}

test check-corners-no-temp "a corner without a temperature fails" -body {
    scuvi::corners::read [file join $cases thd_corners_no_temp.toml]
} -returnCodes error -match glob -result "corners: a corner of *thd_corners_no_temp.toml lacks temp"

test check-corners-bad-process "a corner with an unknown process fails" -body {
    scuvi::corners::read [file join $cases thd_corners_bad_process.toml]
} -returnCodes error -result "corners: corner xx_025C_1v80 has the unknown process xx"

test check-corners-missing "a missing limits file fails" -body {
    scuvi::corners::read [file join $cases thd_no_such_file.toml]
} -returnCodes error -match glob -result "corners: cannot read *thd_no_such_file.toml"

# decks
test check-doubled "the doubled sizes change the fingers of M3 alone" -body {
    set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
    set doubled [scuvi::check::doubled $sizes]
    set changed {}
    dict for {name size} [dict get $sizes vi_cell_n] {
        if {[dict get $doubled vi_cell_n $name] ne $size} {
            lappend changed $name
        }
    }
    list $changed [expr {[dict get $doubled vi_cell_n M3 fingers] == 2 * [dict get $sizes vi_cell_n M3 fingers]}]
} -result {M3 1}

test check-deck "the THD deck carries the corner's models and temperature ahead of the bench" -body {
    set deck [scuvi::check::thd_deck [file join $root benches vi_cell_n_thd.sp] [lindex $three 1] doubled \
        ".subckt vi_cell_n vdd vss inp inn vcm out1 out2 ibias\n.ends\n" design/vi_converter.sizes]
    set lines [split $deck \n]
    set models [scuvi::tables::models [lindex $three 1]]
    set after [expr {2 + [llength $models]}]
    list [string match "*, sf_n40C_1v80, M3 doubled" [lindex $lines 0]] \
        [expr {[lrange $lines 2 [expr {$after - 1}]] eq $models}] [lindex $models 0] [lindex $models end] \
        [lindex $lines $after] \
        [regexp -line {^xdut .* vi_cell_n$} $deck] [lindex $lines end-1]
} -result [list 1 1 "* the section sf of [scuvi::tables::library]" {.temp -40} \
    {.subckt vi_cell_n vdd vss inp inn vcm out1 out2 ibias} 1 .end]

# picking
test check-largest-first "the largest clean THD is found when it comes first" -body {
    scuvi::check::extreme {a {clean 0.5 doubled 2} b {clean 0.2 doubled 1}} clean largest
} -result {a 0.5}

test check-largest-last "the largest clean THD is found when it comes last" -body {
    scuvi::check::extreme {a {clean 0.2 doubled 2} b {clean 0.5 doubled 1}} clean largest
} -result {b 0.5}

test check-smallest-first "the smallest doubled THD is found when it comes first" -body {
    scuvi::check::extreme {a {clean 0.5 doubled 0.9} b {clean 0.2 doubled 1.3}} doubled smallest
} -result {a 0.9}

test check-smallest-last "the smallest doubled THD is found when it comes last" -body {
    scuvi::check::extreme {a {clean 0.5 doubled 1.3} b {clean 0.2 doubled 0.9}} doubled smallest
} -result {b 0.9}

test check-pick-unknown "a pick other than largest or smallest fails" -body {
    scuvi::check::extreme {a {clean 0.5 doubled 1.3}} clean worst
} -returnCodes error -result "check: pick the largest or the smallest, not worst"

# report
test check-report-table "the table lists every corner and marks doubled values over 1 %" -body {
    set text [scuvi::check::thd_report {
        tt_025C_1v80 {clean 0.056 doubled 1.001}
        sf_n40C_1v80 {clean 0.426 doubled 1.0}
        fs_125C_1v80 {clean 0.251 doubled 0.999}
    } $three design/vi_converter.sizes]
    list [lindex [split $text \n] 0] {*}[lsearch -all -inline [split $text \n] {| *_*C_1v80 |*}] \
        [regexp {over 1 % at 1 of the 3 corners \(tt_025C_1v80\) and at or under it at sf_n40C_1v80, fs_125C_1v80\.} $text] \
        [regexp {smallest doubled THD is 0\.999 % at fs_125C_1v80, and the largest THD as sized is 0\.426 % at sf_n40C_1v80\.} $text]
} -result [list \
    "Generated by lib/check.tcl (bin/scuvi check thd) from design/vi_converter.sizes." \
    "| tt_025C_1v80 | typical | 25 | 0.056 | 1.001 | yes |" \
    "| sf_n40C_1v80 | NMOS fast, PMOS slow | -40 | 0.426 | 1.000 | no |" \
    "| fs_125C_1v80 | NMOS slow, PMOS fast | 125 | 0.251 | 0.999 | no |" \
    1 1]

test check-report-missing "a corner without a doubled result fails the report" -body {
    scuvi::check::thd_report {
        tt_025C_1v80 {clean 0.056 doubled 1.5}
        sf_n40C_1v80 {clean 0.426}
        fs_125C_1v80 {clean 0.251 doubled 0.9}
    } $three design/vi_converter.sizes
} -returnCodes error -result "check: the doubled THD run at sf_n40C_1v80 has no result"

test check-report-absent "a corner without any result fails the report" -body {
    scuvi::check::thd_report {
        tt_025C_1v80 {clean 0.056 doubled 1.5}
        fs_125C_1v80 {clean 0.251 doubled 0.9}
    } $three design/vi_converter.sizes
} -returnCodes error -result "check: the clean THD run at sf_n40C_1v80 has no result"

test check-report-garbled "a result that is not a number fails the report" -body {
    scuvi::check::thd_report {
        tt_025C_1v80 {clean 0.056 doubled 1.5}
        sf_n40C_1v80 {clean nan doubled 2.3}
        fs_125C_1v80 {clean 0.251 doubled 0.9}
    } $three design/vi_converter.sizes
} -returnCodes error -result "check: the clean THD at sf_n40C_1v80 is nan, which is not a number"

test check-report-extra "a result for a corner outside the specification fails the report" -body {
    scuvi::check::thd_report {
        tt_025C_1v80 {clean 0.056 doubled 1.5}
        sf_n40C_1v80 {clean 0.426 doubled 2.3}
        fs_125C_1v80 {clean 0.251 doubled 0.9}
        ff_n40C_1v62 {clean 0.6 doubled 2.7}
    } $three design/vi_converter.sizes
} -returnCodes error -result "check: result for ff_n40C_1v62, which is not a corner of the specification"

# command
test check-usage "an unknown check fails with the usage" -body {
    scuvi::check::main $root gm
} -returnCodes error -result "usage: scuvi check thd|loop ?--sizes FILE? ?--bias FILE? ?--report FILE? ?--processes N?"

test check-usage-empty "a check without its name fails with the usage" -body {
    scuvi::check::main $root
} -returnCodes error -result "usage: scuvi check thd|loop ?--sizes FILE? ?--bias FILE? ?--report FILE? ?--processes N?"

test check-option "an unknown option fails" -body {
    scuvi::check::main $root thd --corners tt
} -returnCodes error -match glob -result "check: unknown option --corners; usage: scuvi check thd|loop *"

# THD of the cell in bias at a 0.4 Vpp input is a few percent at most; zero or less means no
# harmonics were measured, and 20 % or more means a clipped output or a dead bias point, a
# broken run rather than a figure.
proc thd_figures {lines corners} {
    set problems {}
    foreach corner $corners {
        set name [dict get $corner name]
        set row [lsearch -all -inline -glob $lines "| $name |*"]
        if {[llength $row] != 1} {
            lappend problems "$name: [llength $row] rows"
            continue
        }
        set fields [lmap field [lrange [split [lindex $row 0] |] 1 end-1] {string trim $field}]
        lassign [lrange $fields 3 4] clean doubled
        if {[llength $fields] != 6 || ![scuvi::ngspice::is_number $clean] || ![scuvi::ngspice::is_number $doubled]} {
            lappend problems "$name: row does not parse: [lindex $row 0]"
            continue
        }
        foreach variant {clean doubled} {
            set value [set $variant]
            if {!($value > 0 && $value < 20)} {
                lappend problems "$name: $variant THD $value % is not above 0 and under 20 %"
            }
        }
        if {!($doubled > $clean)} {
            lappend problems "$name: doubled THD $doubled % is not above clean THD $clean %"
        }
    }
    return $problems
}

# The run holds to two ngspice processes at once, the most a shared machine gives a test.
test check-thd-run "check thd runs every corner, names the sizes relative to the checkout, and at every corner both THD figures are sane and the doubled M3 distorts more" -setup {
    set saved_processes $::scuvi::check::processes
    set ::scuvi::check::processes 2
} -body {
    set report [file join $runs thd n_cell_thd.md]
    scuvi::check::thd $root [file join $root design vi_converter.sizes] $report [file join $runs thd]
    set channel [open $report r]
    set lines [split [read $channel] \n]
    close $channel
    set rows [lsearch -all -inline -regexp $lines {^\| [a-z]{2}_\w+_1v80 \| .* \| [0-9.]+ \| [0-9.]+ \| (yes|no) \|$}]
    list [lindex $lines 0] [llength $rows] \
        [thd_figures $lines [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]]
} -cleanup {
    set ::scuvi::check::processes $saved_processes
} -result {{Generated by lib/check.tcl (bin/scuvi check thd) from design/vi_converter.sizes.} 11 {}}

# loop.ctl on stand-in loops
proc loop_figures {name args} {
    set result [scuvi::ngspice::run [file join $::cases loop_two_pole.sp] [file join $::runs ctl $name] \
        -figures {dc_gain_db 1 unity_mhz 1 margin_deg 1} -root $::root {*}$args]
    return [dict get $result figures]
}

# Unity-gain frequency in MHz and phase margin in degrees of gain/((1 + jf/first)(1 + jf/second)),
# with the crossing found by bisection in log frequency.
proc two_pole {gain first second} {
    set low 0.0
    set high 12.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set frequency [expr {10 ** $middle}]
        if {$gain / sqrt((1 + ($frequency / $first) ** 2) * (1 + ($frequency / $second) ** 2)) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {10 ** $low}]
    set phase [expr {(atan($frequency / $first) + atan($frequency / $second)) * 180 / acos(-1)}]
    return [list [expr {$frequency / 1e6}] [expr {180 - $phase}]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

foreach {name second_pole expected_margin} {45 7.07e6 45.1 70 27e6 70.8} {
    test check-loop-ctl-$name "a two-pole loop of 60 dB reads the phase margin near $name degrees that its poles give" -body {
        lassign [two_pole 1000 10e3 $second_pole] unity margin
        set found [loop_figures margin_$name -params [list second_pole $second_pole]]
        list [near $margin $expected_margin 0.1] \
            [near [dict get $found dc_gain_db] 60 0.01] \
            [near [dict get $found unity_mhz] $unity [expr {0.005 * $unity}]] \
            [near [dict get $found margin_deg] $margin 1.0]
    } -result {1 1 1 1}
}

test check-loop-ctl-under "a loop under unity at the lowest frequency fails the run" -body {
    loop_figures under -params {gain 0.5}
} -returnCodes error -match glob -result "*loop_two_pole.sp: ngspice exited with status 1, *under unity at the lowest frequency*"

test check-loop-ctl-negative "a loop of negative sign at the lowest frequency fails the run" -body {
    loop_figures negative -params {sign -1}
} -returnCodes error -match glob -result "*loop_two_pole.sp: ngspice exited with status 1, *not positive at the lowest frequency*"

test check-loop-ctl-uncrossed "a loop that stays over unity to the end of the sweep fails the run" -body {
    loop_figures uncrossed -params {first_pole 1g second_pole 10g}
} -returnCodes error -match glob -result "*loop_two_pole.sp: ngspice exited with status 1, *never falls to unity*"

# loop decks
set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set netlists [scuvi::check::loop_netlists $sizes]
lassign [dict get $netlists sized] sized lines_netlist

proc device_lines {netlist} {
    return [lmap line [split $netlist \n] {expr {[string match X* $line] ? [lindex $line 0] : [continue]}}]
}

test check-loop-netlists "the variant without M16 lacks the XM16 line and nothing else" -body {
    lassign [dict get $netlists without_m16] bare bare_lines
    list [device_lines $sized] [device_lines $bare] \
        [expr {[regsub -line {^XM16 .*\n} $sized {}] eq $bare}] [expr {$bare_lines eq $lines_netlist}] \
        [regexp -line {^\.subckt bias_lines } $lines_netlist]
} -result {{XM1 XM2 XM3 XM5 XM7 XM13 XM14 XM16} {XM1 XM2 XM3 XM5 XM7 XM13 XM14} 1 1 1}

test check-loop-deck "the loop deck moves the gate of M7 to y_broken, breaks the loop there and drives pgate, cgr and nl" -body {
    set deck [scuvi::check::loop_deck [lindex $three 1] 0.8 sized [list $sized $lines_netlist] design/vi_converter.sizes]
    set lines [split $deck \n]
    regexp -line {^XM7 s y vss vss (.*)$} $sized -> parameters
    set inside [lrange $lines [lsearch $lines .subckt*] [lsearch $lines .ends]]
    set models [scuvi::tables::models [lindex $three 1]]
    list [lindex $lines 0] [expr {[lrange $lines 2 [expr {1 + [llength $models]}]] eq $models}] \
        [lindex $models 0] [lindex $models end] \
        [regexp -all -line {^XM7 } [join $inside \n]] [expr {"XM7 s y_broken vss vss $parameters" in $inside}] \
        [expr {"lbreak y y_broken 1G" in $inside}] [expr {"cbreak y_broken inject 1" in $inside}] \
        [expr {"vinject inject vss dc 0 ac 1" in $inside}] \
        [expr {"XM7load s_copy y vss vss $parameters" in $inside}] [expr {"ecopy s_copy vss s vss 1" in $inside}] \
        [regexp -all -line {^XM16 vss y } $deck] [llength [lsearch -all -regexp $inside {\my_broken\M}]] \
        [expr {".param vcm = 0.8" in $lines}] \
        [expr {"ipgate pgate 0 [format %g $::scuvi::check::ic]" in $lines}] \
        [expr {"icgr cgr 0 [format %g $::scuvi::check::loop_current]" in $lines}] \
        [expr {"inl vdd nl [format %g $::scuvi::check::sense_current]" in $lines}] \
        [expr {"xdut vdd 0 vcm vcm vcm out1 out2 pgate cgr nl vi_cell_n" in $lines}] \
        [expr {"xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines" in $lines}] \
        [expr {"let loop_gain = -v(xdut.y)/v(xdut.y_broken)" in $lines}] [lindex $lines end-1]
} -result [list "vi_cell_n tail loop gain at the gate of M7, sf_n40C_1v80, vcm = 0.8 V, as sized" \
    1 "* the section sf of [scuvi::tables::library]" {.temp -40} \
    1 1 1 1 1 1 1 1 3 1 1 1 1 1 1 1 .end]

test check-loop-deck-bare "the loop deck without M16 keeps the break and the gate load of M7" -body {
    set deck [scuvi::check::loop_deck [lindex $three 0] 1.2 without_m16 [dict get $netlists without_m16] design/vi_converter.sizes]
    list [lindex [split $deck \n] 0] [regexp -all -line {^XM16 } $deck] \
        [regexp -all -line {^lbreak y y_broken 1G$} $deck] [regexp -all -line {^XM7load s_copy y } $deck]
} -result [list "vi_cell_n tail loop gain at the gate of M7, tt_025C_1v80, vcm = 1.2 V, without M16" 0 1 1]

test check-loop-deck-no-ic "a loop deck without the nominal IC from the bias file fails" -body {
    set saved $::scuvi::check::ic
    set ::scuvi::check::ic {}
    set failed [catch {scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list $sized $lines_netlist] design/vi_converter.sizes} message]
    set ::scuvi::check::ic $saved
    list $failed $message
} -result {1 {check loop: no nominal IC to pull out of pgate; set ::scuvi::check::ic from the bias file}}

test check-loop-deck-no-loop-current "a loop deck without the loop current from the bias file fails" -body {
    set saved $::scuvi::check::loop_current
    set ::scuvi::check::loop_current {}
    set failed [catch {scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list $sized $lines_netlist] design/vi_converter.sizes} message]
    set ::scuvi::check::loop_current $saved
    list $failed $message
} -result {1 {check loop: no loop current to pull out of cgr; set ::scuvi::check::loop_current from the bias file}}

test check-loop-deck-no-sense-current "a loop deck without the sense current from the bias file fails" -body {
    set saved [list $::scuvi::check::loop_current $::scuvi::check::sense_current]
    set ::scuvi::check::loop_current 5e-7
    set ::scuvi::check::sense_current {}
    set failed [catch {scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list $sized $lines_netlist] design/vi_converter.sizes} message]
    lassign $saved ::scuvi::check::loop_current ::scuvi::check::sense_current
    list $failed $message
} -result {1 {check loop: no sense current to push into nl; set ::scuvi::check::sense_current from the bias file}}

test check-loop-deck-no-m7 "a netlist without an XM7 line fails the deck" -body {
    scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list [regsub -line {^XM7 .*\n} $sized {}] $lines_netlist] design/vi_converter.sizes
} -returnCodes error -result "check: the netlist holds 0 XM7 lines, not one"

test check-loop-deck-two-m7 "a netlist with two XM7 lines fails the deck" -body {
    regexp -line {^XM7 .*$} $sized line
    scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list [string map [list $line "$line\n$line"] $sized] $lines_netlist] design/vi_converter.sizes
} -returnCodes error -result "check: the netlist holds 2 XM7 lines, not one"

test check-loop-deck-gate "an XM7 whose gate is not on y fails the deck" -body {
    scuvi::check::loop_deck [lindex $three 0] 1.2 sized [list [string map {"XM7 s y " "XM7 s nb "} $sized] $lines_netlist] design/vi_converter.sizes
} -returnCodes error -result "check: XM7 has its gate on nb, not y"

test check-loop-no-m16 "a netlist without an XM16 line cannot give the variant without M16" -body {
    scuvi::check::without [lindex [dict get $netlists without_m16] 0] M16
} -returnCodes error -result "check: the netlist holds 0 XM16 lines, not one"

test check-loop-garbled-sizes "a garbled sizes file fails the loop check before any run" -body {
    set report [file join $runs garbled n_cell_loop.md]
    set folder [file join $runs garbled loop]
    list [catch {scuvi::check::loop $root [file join $cases sizes_garbled.sizes] $report $folder} message] \
        $message [file exists $report] [file exists $folder]
} -match glob -result {1 {sizes: *sizes_garbled.sizes is not a Tcl dict of cells} 0 0}

test check-loop-sizes-no-m7 "sizes without M7 fail the loop check" -body {
    set no_m7 $sizes
    dict unset no_m7 vi_cell_n M7
    scuvi::check::loop_netlists $no_m7
} -returnCodes error -result "cells: the sizes of vi_cell_n lack device M7"

# loop currents
test check-loop-bias "the committed bias file gives the loop current and the sense current of the loop decks" -body {
    scuvi::check::loop_bias $bias_path
    list $::scuvi::check::loop_current $::scuvi::check::sense_current
} -result {5e-07 5e-07}

test check-loop-bias-missing "a bias file without loop_n fails the loop check" -setup {
    set saved [list $::scuvi::check::loop_current $::scuvi::check::sense_current]
} -body {
    scuvi::check::loop_bias [file join $cases bias_no_loop.bias]
} -cleanup {
    lassign $saved ::scuvi::check::loop_current ::scuvi::check::sense_current
} -returnCodes error -match glob -result "check loop: *bias_no_loop.bias lacks loop_n"

test check-loop-bias-garbled "a bias file whose loop_n is not a positive current fails the loop check" -setup {
    set saved [list $::scuvi::check::loop_current $::scuvi::check::sense_current]
} -body {
    scuvi::check::loop_bias [file join $cases bias_loop_negative.bias]
} -cleanup {
    lassign $saved ::scuvi::check::loop_current ::scuvi::check::sense_current
} -returnCodes error -match glob -result "check loop: loop_n of *bias_loop_negative.bias is -5e-07, which is not a positive current"

# loop report
set common_modes {0.8 1.2 1.65}

# Loop results for the three corners with margin = base + corner index + vcm index, and 30 less without M16.
proc loop_results {base} {
    set results [dict create]
    set corner_index 0
    foreach corner $::three {
        set common_mode_index 0
        foreach common_mode $::common_modes {
            set margin [expr {$base + $corner_index + $common_mode_index}]
            dict set results sized [dict get $corner name] $common_mode \
                [dict create dc_gain_db 35.02 unity_mhz 55.53 margin_deg $margin]
            dict set results without_m16 [dict get $corner name] $common_mode \
                [dict create dc_gain_db 35.02 unity_mhz 297.5 margin_deg [expr {$margin - 30}]]
            incr common_mode_index
        }
        incr corner_index
    }
    return $results
}

test check-loop-report "the loop report lists every corner and vcm and names both smallest margins" -body {
    set results [loop_results 60]
    dict set results sized fs_125C_1v80 1.2 margin_deg 58.94
    dict set results without_m16 sf_n40C_1v80 0.8 margin_deg 20.04
    set text [scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all $lines {| *_*C_1v80 |*}]] \
        {*}[lsearch -all -inline $lines {| fs_125C_1v80 | * | 1.2 |*}] \
        [expr {"## Method" in $lines}] [expr {"## Results" in $lines}] \
        [regexp {smallest phase margin as sized is 58\.9 degrees at fs_125C_1v80 and vcm = 1\.2 V\.} $text] \
        [regexp {Without M16 the smallest phase margin is 20\.0 degrees at sf_n40C_1v80 and vcm = 0\.8 V, so M16 raises the smallest margin by 38\.9 degrees\.} $text] \
        [regexp {once as sized and once with the XM16 line removed} $text] \
        [regexp {at each of the 3 corners of the specification and at vcm = 0\.8, 1\.2 and 1\.65 V,} $text] \
        [regexp {ran the 18 decks} $text]
} -result [list \
    "Generated by lib/check.tcl (bin/scuvi check loop) from design/vi_converter.sizes." 9 \
    "| fs_125C_1v80 | NMOS slow, PMOS fast | 125 | 1.2 | 35.0 | 55.5 | 58.9 | 33.0 |" \
    1 1 1 1 1 1 1]

test check-loop-report-missing "a corner and vcm without a result fails the loop report" -body {
    set results [loop_results 60]
    dict unset results sized sf_n40C_1v80 1.65
    scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes
} -returnCodes error -result "check: the sized loop run at sf_n40C_1v80, vcm = 1.65 V has no dc_gain_db"

test check-loop-report-figure "a run without its phase margin fails the loop report" -body {
    set results [loop_results 60]
    dict unset results without_m16 tt_025C_1v80 0.8 margin_deg
    scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes
} -returnCodes error -result "check: the without_m16 loop run at tt_025C_1v80, vcm = 0.8 V has no margin_deg"

test check-loop-report-garbled "a figure that is not a number fails the loop report" -body {
    set results [loop_results 60]
    dict set results sized fs_125C_1v80 1.2 unity_mhz nan
    scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes
} -returnCodes error -result "check: unity_mhz of the sized loop run at fs_125C_1v80, vcm = 1.2 V is nan, which is not a number"

test check-loop-report-extra "a result at a vcm the check does not run fails the loop report" -body {
    set results [loop_results 60]
    dict set results sized tt_025C_1v80 1.0 [dict create dc_gain_db 35 unity_mhz 55 margin_deg 65]
    scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes
} -returnCodes error -result "check: result for vcm = 1.0 V, which the loop check does not run"

test check-loop-report-corner "a result at a corner outside the specification fails the loop report" -body {
    set results [loop_results 60]
    dict set results without_m16 ff_n40C_1v62 1.2 [dict create dc_gain_db 35 unity_mhz 55 margin_deg 65]
    scuvi::check::loop_report $results $three $common_modes design/vi_converter.sizes
} -returnCodes error -result "check: result for ff_n40C_1v62, which is not a corner of the specification"

test check-weakest-first "the smallest margin is found when it comes first" -body {
    scuvi::check::weakest {sized {a {0.8 {margin_deg 41.5} 1.2 {margin_deg 63}} b {0.8 {margin_deg 52} 1.2 {margin_deg 70}}}} sized
} -result {a 0.8 41.5}

test check-weakest-last "the smallest margin is found when it comes last" -body {
    scuvi::check::weakest {sized {a {0.8 {margin_deg 70} 1.2 {margin_deg 63}} b {0.8 {margin_deg 52} 1.2 {margin_deg 41.5}}}} sized
} -result {b 1.2 41.5}

test check-weakest-negative "a negative margin is smaller than any positive one" -body {
    scuvi::check::weakest {without_m16 {a {0.8 {margin_deg 5}} b {0.8 {margin_deg -3.2}}}} without_m16
} -result {b 0.8 -3.2}

# loop of the cell
test check-loop-cell "at tt, 25 C and vcm = 1.2 V the margin is over 60 degrees as sized and under 30 without M16" -body {
    set results [scuvi::check::loop_runs $root $netlists [lrange $three 0 0] 1.2 [file join $runs loop] design/vi_converter.sizes]
    set sized_margin [dict get $results sized tt_025C_1v80 1.2 margin_deg]
    set bare_margin [dict get $results without_m16 tt_025C_1v80 1.2 margin_deg]
    list [expr {$sized_margin > 60}] [expr {$bare_margin > 0 && $bare_margin < 30}] \
        [file exists [file join $runs loop tt_025C_1v80_1v20_sized tt_025C_1v80_1v20_sized.log]] \
        [file exists [file join $runs loop tt_025C_1v80_1v20_without_m16 .spiceinit]]
} -result {1 1 1 1}

cleanupTests

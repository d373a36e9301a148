package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::ngspice
package require scuvi::check
package require scuvi::size
package require scuvi::cells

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

test gm-output-step "gm from the named output at +-5 mV reads the five-millivolt chord" -body {
    set found [figures ngspice_gm_output_standin output {gm_us 5 gm_ratio 1}]
    set gm [dict get $found gm_us]
    set chord [expr {1 + 25e-6 / (3 * 0.05 ** 2)}]
    list [near [lindex $gm 0] [expr {48 * 1.01 * $chord}] 0.005] [near [lindex $gm end] [expr {48 * 1.17 * $chord}] 0.005] \
        [near [dict get $found gm_ratio] [expr {1.17 / 1.01}] 1e-4]
} -result {1 1 1}

test gm-output-negative "a negative gm on the named output fails the run" -body {
    figures ngspice_gm_output_standin output_negative {gm_us 5 gm_ratio 1} -params {gain -48u}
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
        -figures {ring_ratio 8 overshoot_pct 5} -root $::root]
    return [dict get $result figures]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set lines_netlist [read_file [file join $root cells bias_lines.spice]]

# dc sweep as a staircase (benches/sweep.ctl)
set sweep_figures {staircase_levels 1 staircase_first 1 staircase_last 1 staircase_ohm_error 1 staircase_rise 1}

# the resistor case with its range line swapped for another, written under the test's run folder
proc sweep_range_deck {name range} {
    set text [string map [list {"0.1 1.73 0.02"} "\"$range\""] [read_file [file join $::cases sweep_rc.sp]]]
    set path [file join $::runs sweep_$name sweep_$name.sp]
    scuvi::netlist::write $path $text
    return $path
}

test sweep-levels "a staircase from 0.1 to 1.73 V by 0.02 V holds 82 levels from 0.1 to 1.72 V, as dc does, each on Ohm's law" -body {
    set found [figures sweep_rc levels $sweep_figures]
    list [dict get $found staircase_levels] [near [dict get $found staircase_first] 0.1 1e-9] \
        [near [dict get $found staircase_last] 1.72 1e-9] [expr {[dict get $found staircase_ohm_error] < 1e-12}] \
        [near [dict get $found staircase_rise] 0.02 1e-9]
} -result {8.200000e+01 1 1 1 1}

foreach {name range} {one_level "0.7 0.7 0.05" falling "1.7 0.7 -0.25" zero_step "0.7 1.7 0" \
        two_numbers "0.7 1.7" garbled "0.7 x 0.05" empty ""} {
    test sweep-refused-$name "the range \"$range\" fails the run" -body {
        scuvi::ngspice::run [sweep_range_deck $name $range] [file join $runs sweep_$name] \
            -figures $sweep_figures -root $root
    } -returnCodes error -match glob \
        -result [expr {$name eq "one_level" ? "*exited with status 1, *holds fewer than two levels*" \
            : "*exited with status 1, *is not three numbers, start stop step, with a positive step*"}]
}

# point of the least value (benches/least.ctl)
# the case with its three values, or a line of it, swapped for others
proc least_deck {name map} {
    set text [string map $map [read_file [file join $::cases least_three.sp]]]
    set path [file join $::runs least_$name least_$name.sp]
    scuvi::netlist::write $path $text
    return $path
}

proc least_of {name map} {
    set result [scuvi::ngspice::run [least_deck $name $map] [file join $::runs least_$name] \
        -figures {least_point 1 least_value 1} -root $::root]
    return [list [expr {double([dict get $result figures least_point])}] [expr {double([dict get $result figures least_value])}]]
}

proc least_values {a b c} {
    return [list "least_values\[0\] = 3" "least_values\[0\] = $a" "least_values\[1\] = 1" "least_values\[1\] = $b" \
        "least_values\[2\] = 2" "least_values\[2\] = $c"]
}

test least-middle "the least of 3, 1 and 2 is the middle point" -body {
    least_of middle {}
} -result {0.0 1.0}

test least-ends "the least is found first and last, in both orders" -body {
    list [least_of first [least_values 1 3 2]] [least_of last [least_values 2 3 1]]
} -result {{-5.0 1.0} {5.0 1.0}}

test least-tie "of two equal least values the first point is taken" -body {
    least_of tie [least_values 2 1 1]
} -result {0.0 1.0}

test least-refused "points of another length, or no points at all, fail the run" -body {
    list [catch {least_of short [list "least_points = vector(3)" "least_points = vector(2)" "let least_points\[2\] = 5" ""]} one] \
        [string match "*exited with status 1, *missing, empty or of different lengths*" $one] \
        [catch {least_of none [list "let least_points = vector(3)" "" "let least_points\[0\] = -5" "" \
            "let least_points\[1\] = 0" "" "let least_points\[2\] = 5" ""]} two] \
        [string match "*exited with status 1, *missing, empty or of different lengths*" $two]
} -result {1 1 1 1}

# The staircase against ngspice's own dc sweep, once: the gm of the N cell's schematic at tt,
# both ways in one run, within 0.001 % at every vcm. A staircase under the trapezoidal rule was
# 0.005 % off.
test sweep-gm-against-dc "the N cell's gm from the staircase is that of a dc sweep within 0.001 % at tt, 25 C" -body {
    set corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
    set deck [scuvi::check::around [file join $root benches vi_cell_n_gm.sp] against_dc \
        "tests/benches.test from benches/vi_cell_n_gm.sp" $corner \
        "[read_file [file join $root cells vi_cell_n.spice]]$lines_netlist"]
    set added [join [list \
        "source \$ROOT/benches/gm.ctl" \
        "set stair_plot = \$curplot" \
        "alter vin dc = -10m" \
        "dc vcm 0.7 1.7 0.05" \
        "let dc_low = i(vo2) - i(vo1)" \
        "set dc_low_plot = \$curplot" \
        "alter vin dc = 10m" \
        "dc vcm 0.7 1.7 0.05" \
        "let gm_dc = 1e6*(i(vo2) - i(vo1) - {\$dc_low_plot}.dc_low)/20m" \
        "let gm_dc_points = length(gm_dc)" \
        "let gm_dc_least_us = vecmin(gm_dc)" \
        "let gm_stair_dc_pct = 100*vecmax(abs({\$stair_plot}.gm_us/gm_dc - 1))" \
        "print gm_dc_points gm_dc_least_us gm_stair_dc_pct"] \n]
    set deck [string map [list "source \$ROOT/benches/gm.ctl" $added] $deck]
    set path [file join $runs against_dc against_dc.sp]
    scuvi::netlist::write $path $deck
    set found [dict get [scuvi::ngspice::run $path [file join $runs against_dc] \
        -figures {gm_ratio 1 gm_dc_points 1 gm_dc_least_us 1 gm_stair_dc_pct 1} -root $root] figures]
    list [dict get $found gm_dc_points] [expr {[dict get $found gm_dc_least_us] > 20}] \
        [expr {[dict get $found gm_stair_dc_pct] < 0.001}]
} -result {2.100000e+01 1 1}

test step-compensated "the tail loop as sized overshoots by under 15 % at tt, 25 C, at codes 1 and 10" -body {
    set found [step_overshoot step_compensated "[read_file [file join $root cells vi_cell_n.spice]]$lines_netlist"]
    list [llength [lmap value [dict get $found overshoot_pct] {expr {$value > 2 && $value < 15 ? 1 : [continue]}}]] \
        [llength [lmap value [dict get $found ring_ratio] {expr {$value < 0.05 ? 1 : [continue]}}]]
} -result {5 8}

test step-uncompensated "without M16 the tail loop overshoots by over 15 % at every vcm and code" -body {
    set copy [file join $runs step_uncompensated_netlist vi_cell_n.spice]
    file mkdir [file dirname $copy]
    file copy -force [file join $root cells vi_cell_n.spice] $copy
    exec patch -s $copy [file join $cases step_no_compensation.patch]
    set netlist [read_file $copy]
    set found [step_overshoot step_uncompensated "$netlist$lines_netlist"]
    list [regexp -line {^XM16 } $netlist] \
        [llength [lmap value [dict get $found overshoot_pct] {expr {$value > 15 ? 1 : [continue]}}]]
} -result {0 5}

# The step benches of the new loops on the schematic netlists, as sized and with the
# compensation capacitor removed by a patch to a copy.
# A bench of benches/ around the given netlists at one corner, run as `name` under the test
# runs; returns its figures, each given with the count of values it must print.
proc bench_figures {name bench corner netlists figures} {
    set netlist ""
    foreach path $netlists {
        append netlist [read_file $path]
    }
    set path [file join $::runs $name $name.sp]
    scuvi::netlist::write $path [scuvi::check::around [file join $::root benches $bench.sp] \
        $name "tests/benches.test from benches/$bench.sp" $corner $netlist]
    return [dict get [scuvi::ngspice::run $path [file join $::runs $name] -figures $figures -root $::root] figures]
}

proc loop_step {name bench corner netlists count} {
    return [dict get [bench_figures $name $bench $corner $netlists [list overshoot_pct $count]] overshoot_pct]
}

proc patched {cell patch} {
    set copy [file join $::runs ${cell}_patched $cell.spice]
    file mkdir [file dirname $copy]
    file copy -force [file join $::root cells $cell.spice] $copy
    exec patch -s $copy [file join $::cases $patch]
    return $copy
}

# the largest overshoot at each vcm of a bench that prints `per` figures a vcm
proc largest_each {values per} {
    set found {}
    for {set k 0} {$k < [llength $values]} {incr k $per} {
        lappend found [tcl::mathfunc::max {*}[lrange $values $k [expr {$k + $per - 1}]]]
    }
    return $found
}

set cold [dict create name tt_n40C_1v80 process tt vdd 1.8 temp -40]
set typical [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
set hot [dict create name tt_125C_1v80 process tt vdd 1.8 temp 125]
set lines_path [file join $root cells bias_lines.spice]

test step-p-compensated "the P cell's tail loop as sized overshoots by under 15 % at tt, -40 C at every vcm" -body {
    set found [loop_step step_p_compensated vi_cell_p_step $cold [list [file join $root cells vi_cell_p.spice] $lines_path] 3]
    list [llength $found] [llength [lmap value $found {expr {$value < 15 ? 1 : [continue]}}]]
} -result {3 3}

test step-p-uncompensated "without M16 the P cell's tail loop overshoots by over 15 % at tt, -40 C at every vcm" -body {
    set copy [patched vi_cell_p step_p_no_compensation.patch]
    set found [loop_step step_p_uncompensated vi_cell_p_step $cold [list $copy $lines_path] 3]
    list [regexp -line {^XM16 } [read_file $copy]] [llength [lmap value $found {expr {$value > 15 ? 1 : [continue]}}]]
} -result {0 3}

test step-sense-n-compensated "the N-side input as sized overshoots by under 15 % after either step at tt, 25 C" -body {
    set found [loop_step step_sense_n_compensated current_sense_n_step $typical \
        [list [file join $root cells vi_cell_n.spice] [file join $root cells current_sense_n.spice] $lines_path] 6]
    list [llength $found] [llength [lmap value $found {expr {$value < 15 ? 1 : [continue]}}]]
} -result {6 6}

test step-sense-n-uncompensated "without M5 the N-side input overshoots by over 15 % at tt, 25 C at every vcm" -body {
    set copy [patched current_sense_n sense_n_no_compensation.patch]
    set found [loop_step step_sense_n_uncompensated current_sense_n_step $typical \
        [list [file join $root cells vi_cell_n.spice] $copy $lines_path] 6]
    list [regexp -line {^XM5 } [read_file $copy]] [llength [lmap value [largest_each $found 2] {expr {$value > 15 ? 1 : [continue]}}]]
} -result {0 3}

# The P-side bench prints 12 figures: at each of three vcm the IC step seen at the first and the
# second copies, then the vin step seen at the same two.
test step-sense-p-compensated "the P-side input as sized overshoots by under 15 % after every step at tt, -40 C" -body {
    set found [loop_step step_sense_p_compensated current_sense_p_step $cold \
        [list [file join $root cells vi_cell_p.spice] [file join $root cells current_sense_p.spice] $lines_path] 12]
    list [llength $found] [llength [lmap value $found {expr {$value < 15 ? 1 : [continue]}}]]
} -result {12 12}

test step-sense-p-uncompensated "without M18, M19 and M20 the P-side input overshoots by over 15 % at tt, -40 C at every vcm" -body {
    set copy [patched current_sense_p sense_p_no_compensation.patch]
    set found [loop_step step_sense_p_uncompensated current_sense_p_step $cold \
        [list [file join $root cells vi_cell_p.spice] $copy $lines_path] 12]
    list [regexp -line {^XM1[89] |^XM20 } [read_file $copy]] \
        [llength [lmap value [largest_each $found 4] {expr {$value > 15 ? 1 : [continue]}}]]
} -result {0 3}

# The copy-gain bench on the schematic netlists, as sized and with a copy's cascode shorted by
# a patch to a copy of the netlist. The schematic netlists write a shunt of 8 or 16 fingers as
# one device with nf, which moves the copy by up to 2 % at fs and sf (design/spec.tcl), so the
# cases run at tt.
proc copy_gain {name corner sense_n sense_p} {
    return [bench_figures $name current_sense_copy_gain $corner [list $sense_n $sense_p $::lines_path] \
        {n_copy_error_pct 1 n_handover_error_pct 1 p_copy_error_pct 1}]
}

set sense_n_path [file join $root cells current_sense_n.spice]
set sense_p_path [file join $root cells current_sense_p.spice]

test copy-gain-sized "as sized, every copy's incremental gain lies within 2 % of its finger ratio at tt, 25 and 125 C" -body {
    set found {}
    foreach corner [list $typical $hot] {
        set figures [copy_gain copy_gain_sized_[dict get $corner name] $corner $sense_n_path $sense_p_path]
        lappend found [expr {[dict get $figures n_copy_error_pct] < 2}] [expr {[dict get $figures n_handover_error_pct] < 2}] \
            [expr {[dict get $figures p_copy_error_pct] < 2}]
    }
    set found
} -result {1 1 1 1 1 1}

test copy-gain-p-no-cascode "with the first P-side copy's regulated cascode shorted, its gain is over 2 % off at tt, 25 C" -body {
    set copy [patched current_sense_p sense_p_no_cascode.patch]
    set figures [copy_gain copy_gain_p_short $typical $sense_n_path $copy]
    list [regexp -line {^XM6 } [read_file $copy]] [expr {[dict get $figures p_copy_error_pct] > 2}] \
        [expr {[dict get $figures n_copy_error_pct] < 2}]
} -result {0 1 1}

test copy-gain-n-no-cascode "with the N-side copy's cascode shorted, its gain is over 2 % off at tt, 25 C" -body {
    set copy [patched current_sense_n sense_n_no_cascode.patch]
    set figures [copy_gain copy_gain_n_short $typical $copy $sense_p_path]
    list [regexp -line {^XM6 } [read_file $copy]] [expr {[dict get $figures n_copy_error_pct] > 2}] \
        [expr {[dict get $figures p_copy_error_pct] < 2}]
} -result {0 1 1}

# the finger ratios that the bench divides by are those of the committed sizes
test copy-gain-ratios "the copy-gain bench divides by the committed finger ratios" -body {
    set text [read_file [file join $root benches current_sense_copy_gain.sp]]
    set committed_sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
    set copy_fingers [dict create]
    foreach {key cell name} {n1 current_sense_n M1 n4 current_sense_n M4 n7 current_sense_n M7
            p1 current_sense_p M1 p4 current_sense_p M4 p5 current_sense_p M5} {
        dict set copy_fingers $key [dict get $committed_sizes $cell $name fingers]
    }
    set n_copy [expr {double([dict get $copy_fingers n4]) / [dict get $copy_fingers n1]}]
    set n_hand [expr {double([dict get $copy_fingers n7]) / [dict get $copy_fingers n1]}]
    set p_copy [expr {double([dict get $copy_fingers p4]) / [dict get $copy_fingers p1]}]
    list [regexp -line "^let n_err_1 = .*/op1\\.dn/$n_copy - 1\\)\$" $text] \
        [regexp -line "^let h_err_1 = .*/op1\\.dn/$n_hand - 1\\)\$" $text] \
        [regexp -line "^let p1_err_1 = .*/op1\\.dp/$p_copy - 1\\)\$" $text] \
        [expr {[dict get $copy_fingers p5] == [dict get $copy_fingers p4]}]
} -cleanup {
    unset -nocomplain copy_fingers committed_sizes n_copy n_hand p_copy
} -result {1 1 1 1}

# The hand-over bench on the schematic netlists at tt: the hand-over current against the
# sizing's copy (IC_P + sense_p - IC_N - sense_n), and the floor that the N-side input sets at
# vcm = 0.3 V against the count from the committed finger ratios, each within 5 %. The count is
# written out here, a second working of the floor that converter-trough-committed holds the
# tool's own to.
test handover-tool "the hand-over current and the N-side floor agree with the sizing within 5 % at tt, 25 C" -body {
    set figures [bench_figures handover current_sense_handover $typical \
        [lmap cell {vi_cell_n vi_cell_p current_sense_n current_sense_p bias_lines} {file join $root cells $cell.spice}] \
        {handover_ua 1 n_input_ua 1 p_input_ua 1 standing_gap_pct 1 floor_margin_ua 1}]
    set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
    set bias [scuvi::size::bias [file join $root design vi_converter.bias]]
    set expected [expr {1e6 * [dict get $bias copy] * ([dict get $bias ic_p] + [dict get $bias sense_p] \
        - [dict get $bias ic_n] - [dict get $bias sense_n])}]
    set n [dict get $sizes current_sense_n]
    set floor [expr {1e6 * [dict get $bias sense_n] * ([dict get $n M4 fingers] + 2.0 * [dict get $n M7 fingers]) \
        / [dict get $n M1 fingers]}]
    set bench_floor [expr {[dict get $figures p_input_ua] - [dict get $figures floor_margin_ua]}]
    list [near [dict get $figures handover_ua] $expected [expr {0.05 * $expected}]] \
        [format %.4f $floor] [near $bench_floor $floor [expr {0.05 * $floor}]]
} -cleanup {
    unset -nocomplain sizes bias expected n floor bench_floor cell
} -result {1 0.1875 1}

# The P cell bench works the M3 current out of the vss pin, less the loop current that M14
# copies from pl. On the schematic netlists at tt that must agree with the drain current of
# XM3 itself at every vcm of the sweep.
test bench-p-m3-current "the P bench's M3 current agrees with the device's own within 1 % at tt, 25 C" -body {
    set netlist "[read_file [file join $root cells vi_cell_p.spice]][read_file [file join $root cells bias_lines.spice]]"
    set corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
    set deck [scuvi::check::around [file join $root benches vi_cell_p_gm.sp] p_m3_current \
        "tests/benches.test from benches/vi_cell_p_gm.sp" $corner $netlist]
    set device {@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id]}
    set added [join [list \
        "save all $device" \
        "dc vcm 0.1 0.8 0.05" \
        "let i3_bench = i(vss) - loop" \
        "let i3_device = abs($device)" \
        "let i3_disagreement_pct = 100*vecmax(abs(i3_bench/i3_device - 1))" \
        "let i3_device_ua = 1e6*mean(i3_device)" \
        "print i3_disagreement_pct i3_device_ua"] \n]
    set deck [string map [list ".control\n" ".control\n$added\n"] $deck]
    set path [file join $runs p_m3_current p_m3_current.sp]
    scuvi::netlist::write $path $deck
    set figures [dict get [scuvi::ngspice::run $path [file join $runs p_m3_current] \
        -figures {i3_disagreement_pct 1 i3_device_ua 1 i3_deviation_pct 1} -root $root] figures]
    list [expr {[dict get $figures i3_disagreement_pct] < 1}] [expr {abs([dict get $figures i3_device_ua] - 3) < 0.3}]
} -result {1 1}

# cell benches as signoff reads them: a title line, no models, vdd from {vdd}, one control block,
# and every instance of a drawn cell wired to as many nets as the cell has ports
foreach path [lsort [glob -directory [file join $root benches] vi_cell_*.sp current_sense_*.sp]] {
    set bench [file rootname [file tail $path]]
    test bench-$bench "the bench $bench is a plain deck around drawn cells" -body {
        set text [read_file $path]
        set lines [split $text \n]
        set wired 1
        set count 0
        foreach line $lines {
            if {![regexp {^x\S+\s+(.*)\s+(\S+)$} $line -> nets cell]} continue
            if {$cell ni [scuvi::cells::drawn]} continue
            incr count
            if {[llength $nets] != [llength [scuvi::cells::ports $cell]]} {
                set wired 0
            }
        }
        list \
            [regexp {^[a-z]} [lindex $lines 0]] \
            [regexp -nocase -line {^\s*\.(lib|inc)} $text] \
            [regexp -line {^vdd vdd 0 \{vdd\}$} $text] \
            [expr {$count > 0 && $wired}] \
            [regexp -all -line {^\.control$} $text] \
            [regexp -line {^\.end$} [lindex $lines end-1]]
    } -result {1 0 1 1 1 1}
}

# the N cell's own benches drive it from pgate and its loop from cgr and nl, fed through bias_lines
foreach bench {vi_cell_n_gm vi_cell_n_thd vi_cell_n_step vi_cell_n_tune} {
    test bench-$bench-wiring "the bench $bench wires vi_cell_n and bias_lines as the N cell expects" -body {
        set text [read_file [file join $root benches $bench.sp]]
        list [regexp -line {^xdut vdd 0 inp inn vcm out1 out2 pgate cgr nl vi_cell_n$} $text] \
            [regexp -line {^xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines$} $text] \
            [regexp -line {^ipgate pgate 0 } $text] \
            [regexp -line {^icgr cgr 0 \{loop_n\}$} $text] \
            [regexp -line {^inl vdd nl \{sense_n\}$} $text]
    } -result {1 1 1 1 1}
}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::predict
package require scuvi::corners

set cases [file join $root tests cases]
set runs [file join $root build tests predict]
file delete -force $runs
set corners [scuvi::corners::read [file join $cases predict_corners.toml]]

# A stand-in for the sign-off run folder, with one gm log per corner as the gm bench prints it
# and the study's log at tt, its paths near the tables' 48.0 and 47.5 uS.
proc run_folder {name logs {study "gm_us = 47.5 at vcm 0.5 V\ngm_us = 47.3 at vcm 1.3 V\ngm_ratio = 1.01\n"}} {
    set folder [file join $::runs $name]
    dict for {corner text} $logs {
        set path [file join $folder spec vi_cell_n_gm $corner run.log]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    set path [file join $folder spec gm_flatness tt_025C_1v80 run.log]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $study
    close $channel
    return $folder
}

proc pending_file {name text} {
    set path [file join $::runs $name.pending]
    file mkdir $::runs
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good [dict create \
    tt_025C_1v80 "gm_us = 23.00 at vcm 1.15 V\ngm_us = 24.00 at vcm 1.2 V\ngm_us = 25.00 at vcm 1.25 V\n" \
    ss_n40C_1v80 "vcm 1.2 V\ngm_us = 27.00 at vcm 1.2 V\n"]

# extracted gm
test predict-extracted "the gm at the asked vcm is read at each corner, in siemens" -body {
    set found [scuvi::predict::extracted [run_folder good $good] $corners 1.2]
    list [format %.3g [dict get $found tt_025C_1v80]] [format %.3g [dict get $found ss_n40C_1v80]]
} -result {2.4e-05 2.7e-05}

test predict-extracted-missing "a corner without its gm log fails" -body {
    scuvi::predict::extracted [run_folder missing [dict create tt_025C_1v80 "gm_us = 50 at vcm 1.2 V\n"]] $corners 1.2
} -returnCodes error -match glob -result "predict: the sign-off run has no gm log at ss_n40C_1v80 *"

test predict-extracted-twice "a log with two values at the vcm fails" -body {
    scuvi::predict::extracted [run_folder twice [dict merge $good \
        [dict create ss_n40C_1v80 "gm_us = 56 at vcm 1.2 V\ngm_us = 57 at vcm 1.2 V\n"]]] $corners 1.2
} -returnCodes error -result "predict: the gm log at ss_n40C_1v80 holds 2 values at vcm = 1.2 V, not one"

test predict-extracted-absent "a log without the vcm fails" -body {
    scuvi::predict::extracted [run_folder absent $good] $corners 1.3
} -returnCodes error -result "predict: the gm log at tt_025C_1v80 holds 0 values at vcm = 1.3 V, not one"

test predict-extracted-garbled "a garbled gm fails" -body {
    scuvi::predict::extracted [run_folder garbled [dict merge $good \
        [dict create tt_025C_1v80 "gm_us = 5.0.1 at vcm 1.2 V\n"]]] $corners 1.2
} -returnCodes error -result "predict: the gm log at tt_025C_1v80 has the line \"gm_us = 5.0.1 at vcm 1.2 V\", which is not a number at a vcm"

test predict-extracted-negative "a negative gm fails" -body {
    scuvi::predict::extracted [run_folder negative [dict merge $good \
        [dict create tt_025C_1v80 "gm_us = -50 at vcm 1.2 V\n"]]] $corners 1.2
} -returnCodes error -result "predict: the gm log at tt_025C_1v80 gives gm = -50 uS at vcm = 1.2 V"

# tolerance, a case just past each side
foreach {name predicted within} {
    high-inside 1.149 1
    high-outside 1.151 0
    low-inside 0.851 1
    low-outside 0.849 0
} {
    test predict-compare-$name "a prediction $predicted times the extracted gm is [expr {$within ? {within} : {outside}}] 15 %" -body {
        dict get [scuvi::predict::compare [dict create a [expr {$predicted * 5e-5}]] [dict create a 5e-5]] a within
    } -result $within
}

test predict-compare-sense "the ratio is predicted over extracted, not the reverse" -body {
    format %.3f [dict get [scuvi::predict::compare {a 6e-5} {a 5e-5}] a ratio]
} -result 1.200

test predict-compare-missing "a predicted corner without an extracted gm fails" -body {
    scuvi::predict::compare {a 5e-5 b 5e-5} {a 5e-5}
} -returnCodes error -result "predict: no extracted gm at b"

# the pending list
test predict-listed "only prediction misses are read from the pending list" -body {
    scuvi::predict::listed [pending_file listed "vi_converter:spec:area   not drawn\nscuvi:miss:prediction_gm_ss_n40C_1v80   20 % high\n# scuvi:miss:prediction_gm_tt_025C_1v80\n"]
} -result scuvi:miss:prediction_gm_ss_n40C_1v80

test predict-listed-missing "a missing pending list fails" -body {
    scuvi::predict::listed [file join $runs no_such.pending]
} -returnCodes error -match glob -result "predict: pending: cannot read *no_such.pending"

# the whole command on the stand-in run
proc predict_command {run pending} {
    scuvi::predict::main $::root --run $run --pending $pending \
        --limits [file join $::cases predict_corners.toml]
}

# sizes without the cell whose gm is predicted, or without its M1
proc sizes_file {name sizes} {
    set path [file join $::runs $name.sizes]
    file mkdir $::runs
    set channel [open $path w]
    dict for {cell devices} $sizes {
        puts $channel [list $cell $devices]
    }
    close $channel
    return $path
}
set committed [scuvi::sizes::read [file join $root design vi_converter.sizes]]

test predict-main-no-cell "sizes without vi_cell_n fail the command, naming the file and the cell" -body {
    set path [sizes_file no_vi_cell_n [dict remove $committed vi_cell_n]]
    list $path [catch {scuvi::predict::main $root --sizes $path --limits [file join $cases predict_corners.toml]} message] $message
} -result [list [file join $runs no_vi_cell_n.sizes] 1 \
    "predict: [file join $runs no_vi_cell_n.sizes] holds no cell vi_cell_n, whose gm is predicted"]

test predict-main-no-m1 "a vi_cell_n without M1 fails the command, naming the file and the device" -body {
    set path [sizes_file no_m1 [dict replace $committed vi_cell_n [dict remove [dict get $committed vi_cell_n] M1]]]
    scuvi::predict::main $root --sizes $path --limits [file join $cases predict_corners.toml]
} -returnCodes error -result "predict: [file join $runs no_m1.sizes]: cells: the sizes of vi_cell_n lack device M1"

test predict-main-miss-unlisted "a corner outside 15 % that is not on the pending list fails the command" -body {
    set run [run_folder far [dict merge $good [dict create ss_n40C_1v80 "gm_us = 40.0 at vcm 1.2 V\n"]]]
    predict_command $run [pending_file none ""]
} -returnCodes error -match glob -result "ss_n40C_1v80 is outside the tolerance and scuvi:miss:prediction_gm_ss_n40C_1v80 is not on signoff/pending"

test predict-main-stale "a listed corner that agrees fails the command" -body {
    set run [run_folder close [dict merge $good [dict create ss_n40C_1v80 "gm_us = 27.5 at vcm 1.2 V\n"]]]
    predict_command $run [pending_file stale "scuvi:miss:prediction_gm_ss_n40C_1v80   far\n"]
} -returnCodes error -match glob -result "ss_n40C_1v80 agrees, so scuvi:miss:prediction_gm_ss_n40C_1v80 must leave signoff/pending"

test predict-main-study-far "a path 10 % off the study at tt fails the command" -body {
    set run [run_folder study_far $good "gm_us = 43.0 at vcm 0.5 V\ngm_us = 47.3 at vcm 1.3 V\ngm_ratio = 1.1\n"]
    predict_command $run [pending_file study_far ""]
} -returnCodes error -match glob -result "*the p path at vcm = 0.5 V is predicted outside 5 % of the study"

test predict-main-study-missing "a run without the study fails the command" -body {
    set run [run_folder study_missing $good]
    file delete -force [file join $run spec gm_flatness]
    predict_command $run [pending_file study_missing ""]
} -returnCodes error -match glob -result "flatness: the sign-off run has no gm_flatness log at tt_025C_1v80 *"

cleanupTests

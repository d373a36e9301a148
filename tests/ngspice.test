package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests ngspice]
file delete -force $runs

proc deck {name} {
    return [file join $::cases $name.sp]
}

proc folder {name} {
    return [file join $::runs $name]
}

test ngspice-good "a good deck passes with its figure and its data file" -body {
    set result [scuvi::ngspice::run [deck ngspice_good] [folder good] -figures {ratio 1} -data {divider.dat 11}]
    list [dict get $result figures] [dict get $result data] [file exists [folder good]/.spiceinit]
} -result {{ratio 5.000000e-01} {divider.dat 11} 1}

test ngspice-nokit "a deck that asks for a kit that does not exist fails" -body {
    scuvi::ngspice::run [deck ngspice_nokit] [folder nokit] -figures {ratio 1}
} -returnCodes error -match glob -result "ngspice: *ngspice_nokit.sp: ngspice exited with status 1, *nokit*"

test ngspice-nomodel "a deck that names a model the kit lacks fails" -body {
    scuvi::ngspice::run [deck ngspice_nomodel] [folder nomodel] -figures {current 1}
} -returnCodes error -match glob -result "ngspice: *ngspice_nomodel.sp: ngspice exited with status 1, *sky130_fd_pr__nfet_nokit*"

test ngspice-truncated "a data file cut short in a row fails" -body {
    scuvi::ngspice::run [deck ngspice_truncated] [folder truncated] -figures {ratio 1} -data {divider.dat 11}
} -returnCodes error -match glob -result "*ngspice_truncated.sp: data file divider.dat row 6 holds 1 fields, not 2"

test ngspice-rows-short "a data file one row short of the count fails" -body {
    scuvi::ngspice::run [deck ngspice_good] [folder rows] -figures {ratio 1} -data {divider.dat 12}
} -returnCodes error -match glob -result "*ngspice_good.sp: data file divider.dat holds 11 rows, not 12"

test ngspice-stale "a data file left by an earlier run does not count" -setup {
    file mkdir [folder stale]
    file copy -force [file join $cases ngspice_short.dat] [folder stale]/divider.dat
} -body {
    scuvi::ngspice::run [deck ngspice_missing] [folder stale] -figures {half 1} -data {divider.dat 5}
} -returnCodes error -match glob -result "*ngspice_missing.sp: data file divider.dat was not written"

test ngspice-missing "a deck that does not print its figure fails" -body {
    scuvi::ngspice::run [deck ngspice_missing] [folder missing] -figures {ratio 1}
} -returnCodes error -match glob -result "*ngspice_missing.sp: figure ratio was not printed"

test ngspice-garbled "a deck that prints a garbled number fails" -body {
    scuvi::ngspice::run [deck ngspice_garbled] [folder garbled] -figures {ratio 1}
} -returnCodes error -match glob -result "*ngspice_garbled.sp: figure ratio = 0.5.0e-1 is not a number"

test ngspice-count "a figure printed fewer times than expected fails" -body {
    scuvi::ngspice::run [deck ngspice_good] [folder count] -figures {ratio 2}
} -returnCodes error -match glob -result "*ngspice_good.sp: figure ratio was printed 1 times, not 2"

test ngspice-error-line "an error line fails the run even when ngspice exits with 0" -body {
    scuvi::ngspice::run [deck ngspice_error] [folder error] -figures {ratio 1}
} -returnCodes error -match glob -result "*ngspice_error.sp: log line * says: Error: RHS*"

test ngspice-status "a non-zero exit status fails the run" -body {
    scuvi::ngspice::run [deck ngspice_status] [folder status] -figures {ratio 1}
} -returnCodes error -match glob -result "*ngspice_status.sp: ngspice exited with status 2"

test ngspice-no-tool "a run without ngspice on the path fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) [folder empty]
} -body {
    scuvi::ngspice::run [deck ngspice_good] [folder tool] -figures {ratio 1}
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result "*ngspice_good.sp: cannot start ngspice*"

test ngspice-batch "a batch returns its results in the order of its decks" -body {
    set results [scuvi::ngspice::batch [list \
        [list [deck ngspice_good] [folder first] -figures {ratio 1}] \
        [list [deck ngspice_missing] [folder second] -figures {half 1}] \
        [list [deck ngspice_good] [folder third] -figures {ratio 1}]] 2]
    lmap result $results {file tail [file dirname [dict get $result deck]]}
} -result {first second third}

test ngspice-batch-fails "one failed deck fails the batch and is named" -body {
    scuvi::ngspice::batch [list \
        [list [deck ngspice_good] [folder fourth] -figures {ratio 1}] \
        [list [deck ngspice_garbled] [folder fifth] -figures {ratio 1}] \
        [list [deck ngspice_good] [folder sixth] -figures {ratio 1}]] 2
} -returnCodes error -match glob -result "ngspice: 1 of 3 decks failed:\n*fifth/ngspice_garbled.sp: figure ratio = 0.5.0e-1 is not a number"

test ngspice-twice "the same deck twice in one folder fails the batch before it runs" -body {
    scuvi::ngspice::batch [list \
        [list [deck ngspice_good] [folder eighth] -figures {ratio 1}] \
        [list [deck ngspice_good] [folder eighth] -figures {ratio 1}]] 2
} -returnCodes error -match glob -result "ngspice: the deck *eighth/ngspice_good.sp is given twice in one batch"

test ngspice-processes "a process count that is not a positive integer fails" -body {
    scuvi::ngspice::batch [list [list [deck ngspice_good] [folder seventh]]] 0
} -returnCodes error -result "ngspice: the process count 0 is not a positive integer"

test ngspice-numbers "only plain decimal numbers are numbers" -body {
    lmap value {0.5 -1e-3 +2.5E+02 .5 nan inf -Inf 0x10 { 1} 1.2.3 {}} {scuvi::ngspice::is_number $value}
} -result {1 1 1 1 0 0 0 0 0 0 0}

# gm lines of benches/gm.ctl
test ngspice-gm-lines "gm lines come as vcm and value in their order, other lines left out" -body {
    scuvi::ngspice::gm_lines "gm_us = 47.5 at vcm 0.1 V\ngm_ratio = 1.01\ngm_us = 46.9 at vcm 0.11 V\n" here
} -result {{0.1 47.5} {0.11 46.9}}

test ngspice-gm-lines-garbled "a gm line at a vcm that is not a number fails" -body {
    scuvi::ngspice::gm_lines "gm_us = 47.5 at vcm nan V\n" "the log"
} -returnCodes error -result {the log has the line "gm_us = 47.5 at vcm nan V", which is not a number at a vcm}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::area

set cases [file join $root tests cases]
set reference [scuvi::sizes::read [file join $cases area_vi_cell_n.sizes]]
set case_sizes [file join $cases area_vi_cell_n.sizes]

# a cell that has neither floor plan nor topology
set unplanned [dict create unplanned_cell [dict create \
    M1 {model nfet_01v8 w 1 l 1 fingers 2} \
    M2 {model nfet_01v8 w 2 l 1 fingers 1} \
    M3 {model pfet_01v8 w 1 l 2 fingers 1}]]

# gate area
test area-gate "the vi_cell_n of the case file has 73 um2 of gate" -body {
    # triple 18, M5 16, M7 4, M13 2, M14 1, M16 32
    scuvi::area::gate $reference vi_cell_n
} -result 73.0

test area-gate-no-cell "a cell that the sizes lack fails" -body {
    scuvi::area::gate [dict remove $reference vi_cell_p] vi_cell_p
} -returnCodes error -result {area: the sizes hold no cell vi_cell_p}

# a hand-checked row: the triple, three devices of three fingers at l = 2 um, w = 1 um
test area-row-triple "the triple's length, widest finger and tracks as counted by hand" -body {
    # eleven slots with the dummies at 2 + 1.28 um; sources and drains vss out1 s out2 d3, gates vss inp inn vcm
    set geometry [scuvi::area::geometry [dict get $reference vi_cell_n] {M1 M2 M3}]
    lassign [scuvi::area::channels $reference vi_cell_n [scuvi::layout::rows vi_cell_n]] tracks trunks
    list [format %.2f [lindex $geometry 0]] [format %.2f [lindex $geometry 1]] [dict get $tracks triple] $trunks
} -result {36.08 1.00 9 13}

test area-row-triple-ring "the placer's ring around the triple is its length less one gap, with its clearances" -body {
    set placement [scuvi::layout::place $reference vi_cell_n]
    foreach ring [dict get $placement rings] {
        if {[dict get $ring row] eq "triple"} {
            set drawn [expr {[dict get $ring x1] - [dict get $ring x0]}]
        }
    }
    set length [lindex [scuvi::area::geometry [dict get $reference vi_cell_n] {M1 M2 M3}] 0]
    format "%.2f %.2f" $drawn [expr {$length - $scuvi::layout::device_gap + 2 * $scuvi::layout::ring_clear_x}]
} -result {37.78 37.78}

test area-channels-regrouped "rows given per model take their tracks from the topology" -body {
    # lvt n: vss out1 s out2 d3 and vss inp inn vcm y; p: vdd d3 and vdd pgate
    # n: vss s y and vss y nl; lvt p: vdd y d3 and vdd cgr
    # trunks: the ten ports and s, d3, y
    scuvi::area::channels $reference vi_cell_n [scuvi::area::rows [dict create unplanned_cell \
        [dict get $reference vi_cell_n]] unplanned_cell]
} -result {{nfet_01v8_lvt 10 pfet_01v8 4 nfet_01v8 6 pfet_01v8_lvt 5} 13}

test area-unplanned "a cell without floor plan or topology gets one row per model, counted by hand" -body {
    # n row: 5 slots of 2.28 um, widest 2 um, 7 tracks; p row: 3 slots of 3.28 um, widest 1 um, 5 tracks
    # W = 11.4 + 4 trunks of 0.6 um = 13.8, H = 6.2 + 4.0 = 10.2, two rows
    # 13.8 * 10.2 + 2.86 * 10.2 + 3.692 * 2 * 13.8 + 10.5591 * 2 = 292.9494
    list [scuvi::area::rows $unplanned unplanned_cell] [format %.4f [scuvi::area::predict $unplanned unplanned_cell]]
} -result {{nfet_01v8 {M1 M2} pfet_01v8 M3} 292.9494}

# largest and smallest, both orders
test area-widest-both-orders "the widest finger of a row is found in either order" -body {
    set cell_sizes [dict get $unplanned unplanned_cell]
    lmap members {{M1 M2} {M2 M1}} {
        format "%.2f %.2f" {*}[scuvi::area::geometry $cell_sizes $members]
    }
} -result {{11.40 2.00} {11.40 2.00}}

test area-longest-both-orders "the longest row sets the width whichever row comes first" -body {
    set forward [scuvi::area::predict $unplanned unplanned_cell {n {M1 M2} p M3}]
    set backward [scuvi::area::predict $unplanned unplanned_cell {p M3 n {M1 M2}}]
    list [format %.4f $forward] [format %.4f $backward]
} -result {292.9494 292.9494}

test area-longest-last "a longer row listed last widens the cell" -body {
    set sizes $unplanned
    dict set sizes unplanned_cell M3 fingers 4
    # p row: 6 slots of 3.28 um = 19.68 um, now the longest; W = 22.08
    # 22.08 * 10.2 + 2.86 * 10.2 + 3.692 * 2 * 22.08 + 10.5591 * 2 = 438.5449
    list [format %.4f [scuvi::area::predict $sizes unplanned_cell {n {M1 M2} p M3}]] \
        [format %.4f [scuvi::area::predict $sizes unplanned_cell {p M3 n {M1 M2}}]]
} -result {438.5449 438.5449}

test area-worst-both-orders "the largest error is found in either order, and by its size" -body {
    list [scuvi::area::worst {1.1 1.0 0.8 1.0}] [scuvi::area::worst {0.8 1.0 1.1 1.0}]
} -match glob -result {0.19999* 0.19999*}

# rows given by the caller
test area-rows-missing-device "a device in no row fails" -body {
    scuvi::area::predict $unplanned unplanned_cell {n {M1 M2}}
} -returnCodes error -result {area: device M3 of unplanned_cell stands in no row}

test area-rows-twice "a device in two rows fails" -body {
    scuvi::area::predict $unplanned unplanned_cell {n {M1 M2} p {M3} spare {M2}}
} -returnCodes error -result {area: device M2 of unplanned_cell stands in two rows}

test area-rows-unknown "a row naming a device the sizes lack fails" -body {
    scuvi::area::predict $unplanned unplanned_cell {n {M1 M2 M4} p {M3}}
} -returnCodes error -result {area: row n names device M4, which the sizes of unplanned_cell do not hold}

test area-rows-mixed "a row of two models fails, as in the placer" -body {
    scuvi::area::predict $unplanned unplanned_cell {all {M1 M2 M3}}
} -returnCodes error -result {area: row all of unplanned_cell mixes models nfet_01v8 and pfet_01v8}

# the fit against the placer
test area-fit-committed "a fresh fit on 80 placements of the case file gives the committed coefficients within 0.5 %" -body {
    set result [scuvi::area::fit $reference]
    list [dict get $result coefficients] [expr {[dict get $result worst] <= 0.005}]
} -result [list $scuvi::area::coefficients 1]

test area-fit-unseen "the prediction is within 0.5 % of the placer on 20 sizes outside the fitting set" -body {
    set fitting [scuvi::area::samples $reference vi_cell_n 80 1]
    set pairs {}
    set seen 0
    foreach sample [scuvi::area::samples $reference vi_cell_n 20 2] {
        if {$sample in $fitting} {incr seen}
        lappend pairs [scuvi::area::predict $sample vi_cell_n] \
            [scuvi::layout::area [scuvi::layout::place $sample vi_cell_n]]
    }
    list $seen [expr {[scuvi::area::worst $pairs] <= 0.005}]
} -result {0 1}

test area-fit-doubled "the M3-doubled variant of the fault is predicted within 0.5 % of the placer" -body {
    set sizes $reference
    dict set sizes vi_cell_n M3 fingers [expr {2 * [dict get $reference vi_cell_n M1 fingers]}]
    set pairs [list [scuvi::area::predict $sizes vi_cell_n] [scuvi::layout::area [scuvi::layout::place $sizes vi_cell_n]]]
    expr {[scuvi::area::worst $pairs] <= 0.005}
} -result 1

# Magic's area from the sign-off report
test area-magic "the lvs check's area is read from the report" -body {
    scuvi::area::magic $root vi_cell_n [file join $cases area_report_high_inside.json]
} -result 1735.3597

test area-magic-missing "a missing report fails with its path" -body {
    scuvi::area::magic [file join $root build tests area_no_run] vi_cell_n
} -returnCodes error -match glob -result {area: no sign-off report at */build/tests/area_no_run/build/signoff/vi_converter/report.json}

foreach {name file message} {
    garbled area_report_garbled.json {area: */tests/cases/area_report_garbled.json is not a sign-off report in JSON}
    no-figure area_report_no_figure.json {area: */tests/cases/area_report_no_figure.json holds no vi_cell_n.area_um2 from the lvs check}
    not-number area_report_not_number.json {area: */tests/cases/area_report_not_number.json gives vi_cell_n.area_um2 = 2564.2.6, which is not a positive number}
} {
    test area-magic-$name "the report $file fails with its path" -body {
        scuvi::area::magic $root vi_cell_n [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test area-main-no-cell "sizes that hold no drawn cell compare nothing and fail naming every drawn cell" -body {
    set path [file join $root build tests area_no_cell.sizes]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [list max_selector [dict create M1 {model pfet_01v8 w 2 l 0.5 fingers 1}]]
    close $channel
    scuvi::area::main $root --sizes $path --report [file join $cases area_report_high_inside.json]
} -returnCodes error -output {} -match glob -result "area: */build/tests/area_no_cell.sizes lacks the drawn cells\
    vi_cell_n, vi_cell_p, current_sense_n, current_sense_p, bias_lines, and every drawn cell is compared"

# The case sizes without one cell, written under build/tests.
proc sizes_without {missing} {
    set path [file join $::root build tests area_no_$missing.sizes]
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {cell devices} [dict remove $::reference $missing] {
        puts $channel [list $cell $devices]
    }
    close $channel
    return $path
}

# one drawn cell missing, first and last in the order of the drawn cells
foreach missing {vi_cell_n bias_lines} {
    test area-main-missing-$missing "sizes without $missing compare nothing and fail naming it" -body {
        scuvi::area::main $root --sizes [sizes_without $missing] --report [file join $cases area_report_high_inside.json]
    } -returnCodes error -output {} -match glob \
        -result "area: */build/tests/area_no_$missing.sizes lacks the drawn cell $missing, and every drawn cell is compared"
}

test area-main-fit-no-cell "the fit fails on sizes without vi_cell_n and names the file" -body {
    scuvi::area::main $root fit --sizes [sizes_without vi_cell_n]
} -returnCodes error -output {} -match glob \
    -result "area: */build/tests/area_no_vi_cell_n.sizes holds no cell vi_cell_n, on which the coefficients are fitted"

# predicted over Magic, 1993.9283 um2 predicted for the vi_cell_n of the case sizes; the
# reports put every other drawn cell at its predicted area
foreach {name ratio within} {
    high_inside 1.149 1
    high_outside 1.151 0
    low_inside 0.851 1
    low_outside 0.849 0
} {
    set file [file join $cases area_report_$name.json]
    if {$within} {
        test area-main-$name "a ratio of $ratio passes" -body {
            scuvi::area::main $root --sizes $case_sizes --report $file
        } -match glob -output [join [list \
            "area: vi_cell_n predicted 1993.9 um2, placer 1993.9 um2, Magic *" \
            "area: predicted over Magic $ratio" \
            "area: vi_cell_p predicted *" "area: predicted over Magic 1.000" \
            "area: current_sense_n predicted *" "area: predicted over Magic 1.000" \
            "area: current_sense_p predicted *" "area: predicted over Magic 1.000" \
            "area: bias_lines predicted *" "area: predicted over Magic 1.000" ""] \n]
    } else {
        test area-main-$name "a ratio of $ratio fails" -body {
            scuvi::area::main $root --sizes $case_sizes --report $file
        } -returnCodes error -output * -match glob \
            -result "predicted area of vi_cell_n is $ratio times Magic's, outside 15 %"
    }
}

test area-main-no-report "the comparison fails where the sign-off run left no report" -body {
    scuvi::area::main $root --sizes $case_sizes --report [file join $root build tests area_no_run report.json]
} -returnCodes error -match glob -result {area: no sign-off report at */build/tests/area_no_run/report.json}

test area-main-option "an unknown option fails with the usage" -body {
    scuvi::area::main $root --run build
} -returnCodes error -result {area: unknown option --run; usage: scuvi area ?fit? ?--sizes FILE? ?--report FILE?}

cleanupTests

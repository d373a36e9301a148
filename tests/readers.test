package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::sizes
package require scuvi::cells
package require scuvi::check
package require scuvi::ngspice

set cases [file join $root tests cases]
set run [file join $root build tests readers]
file delete -force $run
file mkdir $run
set committed [scuvi::sizes::read [file join $root design vi_converter.sizes]]

# Runs bin/scuvi from the checkout and returns its exit status, its output and its errors.
proc scuvi {args} {
    set errors [file join $::run stderr.txt]
    set here [pwd]
    cd $::root
    set status 0
    set code [catch {exec [info nameofexecutable] bin/scuvi {*}$args 2> $errors} output options]
    cd $here
    if {$code} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $text]
}

proc write_sizes {name sizes} {
    set path [file join $::run $name.sizes]
    set channel [open $path w]
    dict for {cell devices} $sizes {
        puts $channel [list $cell $devices]
    }
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set no_n [write_sizes no_vi_cell_n [dict remove $committed vi_cell_n]]
set n_without_m1 [write_sizes vi_cell_n_without_m1 \
    [dict replace $committed vi_cell_n [dict remove [dict get $committed vi_cell_n] M1]]]
set spare [write_sizes spare_cell [dict merge $committed {spare_cell {M1 {model nfet_01v8 w 1 l 1 fingers 1}}}]]
set spare_first [write_sizes spare_cell_first [dict merge {spare_cell {M1 {model nfet_01v8 w 1 l 1 fingers 1}}} $committed]]
set known "vi_cell_n, vi_cell_p, current_sense_n, current_sense_p, bias_lines, max_selector, output_stage, bias_reference"

# a missing cell
test readers-predict-no-vi-cell-n "bin/scuvi predict on sizes without vi_cell_n exits 1 naming the file and the cell" -body {
    scuvi predict --sizes $no_n
} -result [list 1 {} "scuvi predict: predict: $no_n holds no cell vi_cell_n, whose gm is predicted"]

test readers-predict-no-m1 "bin/scuvi predict on a vi_cell_n without M1 exits 1 naming the file and the device" -body {
    scuvi predict --sizes $n_without_m1
} -result [list 1 {} "scuvi predict: predict: $n_without_m1: cells: the sizes of vi_cell_n lack device M1"]

# first, middle and last of the drawn cells
foreach cell {vi_cell_n current_sense_p bias_lines} {
    test readers-area-no-$cell "bin/scuvi area on sizes without $cell exits 1 naming the file and the cell" -body {
        set path [write_sizes no_$cell [dict remove $committed $cell]]
        list $path {*}[scuvi area --sizes $path --report [file join $cases area_report_high_inside.json]]
    } -result [list [file join $run no_$cell.sizes] 1 {} \
        "scuvi area: area: [file join $run no_$cell.sizes] lacks the drawn cell $cell, and every drawn cell is compared"]
}

test readers-area-no-two "bin/scuvi area on sizes without two drawn cells names both" -body {
    set path [write_sizes no_two [dict remove $committed vi_cell_p bias_lines]]
    scuvi area --sizes $path --report [file join $cases area_report_high_inside.json]
} -result [list 1 {} "scuvi area: area: [file join $run no_two.sizes] lacks the drawn cells vi_cell_p, bias_lines,\
    and every drawn cell is compared"]

# an unknown cell, refused by every reader before it writes anything
foreach {name arguments} {
    netlist {netlist --out OUT}
    schematic {schematic --out OUT}
    layout {layout --out OUT}
    predict {predict --report OUT/prediction.md}
    area {area --report REPORT}
    area-fit {area fit}
    check-thd {check thd --report OUT/thd.md --processes 1}
    check-loop {check loop --report OUT/loop.md --processes 1}
    headroom {headroom --report OUT/headroom.md}
} {
    set command [lindex $arguments 0]
    test readers-spare-$name "bin/scuvi [lrange $arguments 0 1] refuses sizes with an unknown cell, naming the file and the cell" -body {
        set out [file join $run spare_$name]
        set given [string map [list OUT $out REPORT [file join $cases area_report_high_inside.json]] $arguments]
        list {*}[scuvi {*}$given --sizes $spare] [file exists $out]
    } -result [list 1 {} "scuvi $command: sizes: $spare holds the cell spare_cell, which is neither drawn nor planned;\
        the cells are $known" 0]
}

test readers-spare-first "a sizes file with the unknown cell ahead of the known ones is refused as well" -body {
    scuvi netlist --sizes $spare_first --out [file join $run spare_first]
} -result [list 1 {} "scuvi netlist: sizes: $spare_first holds the cell spare_cell, which is neither drawn nor planned;\
    the cells are $known"]

test readers-planned-cells "the committed sizes, drawn and planned cells alike, are read" -body {
    scuvi netlist --out [file join $run committed_netlist]
} -result {0 {} {}}

# a damaged table under the folder of the tables
set tables_run [file join $run tables]
set limits [file join $run tt_corner.limits.toml]
set channel [open $limits w]
puts $channel "\[\[corner\]\]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25"
close $channel

proc real_table {flavour} {
    return [file join $::root build tables tt_025C_1v80 $flavour.tab]
}

proc copy_table {flavour lines} {
    set path [file join $::tables_run tt_025C_1v80 $flavour.tab]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Three sweeps of a few seconds each. Lines 1 to 7 are the header, so the header-only copy
# keeps those, the short copy stops inside the curve at L = 1, VDS = 0.3, VSB = 0.6, and the
# garbled copy holds a number with two exponents in row 101.
test readers-tables-damaged "bin/scuvi tables sweeps a header-only, a short and a garbled table again and leaves the whole one" -body {
    set lines [split [string trimright [read_text [real_table nfet_01v8]] \n] \n]
    copy_table nfet_01v8 $lines
    copy_table nfet_01v8_lvt [lrange [split [string trimright [read_text [real_table nfet_01v8_lvt]] \n] \n] 0 6]
    copy_table pfet_01v8 [lrange [split [string trimright [read_text [real_table pfet_01v8]] \n] \n] 0 5006]
    set lines [split [string trimright [read_text [real_table pfet_01v8_lvt]] \n] \n]
    set row [lindex $lines 107]
    copy_table pfet_01v8_lvt [lreplace $lines 107 107 [join [lreplace $row 4 4 2.6e-0.6]]]
    set whole [file mtime [file join $tables_run tt_025C_1v80 nfet_01v8.tab]]
    after 1100

    lassign [scuvi tables --out $tables_run --limits $limits --processes 2] status output errors
    set folder [file join $tables_run tt_025C_1v80]
    list $status $errors [lrange [split $output \n] 0 end-1] [regexp {^tables: 3 of 4 tables built by 3 ngspice runs on 2 processes in [0-9.]+ s$} [lindex [split $output \n] end]] \
        [expr {[file mtime [file join $folder nfet_01v8.tab]] == $whole}] \
        [lmap flavour {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
            expr {[read_text [file join $folder $flavour.tab]] eq [read_text [real_table $flavour]]}
        }]
} -result [list 0 {} [list \
    "tables: [file join $tables_run tt_025C_1v80 nfet_01v8_lvt.tab] holds no row; it is swept again" \
    "tables: [file join $tables_run tt_025C_1v80 pfet_01v8.tab] holds 113 rows at L = 1.0, VDS = 0.3, VSB = 0.6, not 181; it is swept again" \
    "tables: [file join $tables_run tt_025C_1v80 pfet_01v8_lvt.tab] line 108 holds 2.6e-0.6, which is not a number; it is swept again"] \
    1 1 {1 1 1 1}]

test readers-tables-whole "bin/scuvi tables then finds all four tables whole and sweeps none" -body {
    lassign [scuvi tables --out $tables_run --limits $limits --processes 2] status output errors
    list $status $errors [regexp {^tables: 0 of 4 tables built by 0 ngspice runs on 2 processes in [0-9.]+ s$} $output]
} -result {0 {} 1}

# layout options
test readers-layout-no-value "bin/scuvi layout with --out last and no value exits 1 with the usage" -body {
    scuvi layout --cell bias_lines --out
} -result {1 {} {scuvi layout: layout: options come in pairs: --cell bias_lines --out; usage: scuvi layout ?--sizes FILE? ?--out DIR? ?--cell CELL?}}

test readers-layout-empty-value "bin/scuvi layout with an empty --out exits 1 with the usage" -body {
    scuvi layout --cell bias_lines --out {}
} -result {1 {} {scuvi layout: layout: --out has an empty value; usage: scuvi layout ?--sizes FILE? ?--out DIR? ?--cell CELL?}}

test readers-layout-unknown-option "bin/scuvi layout with an unknown option exits 1 with the usage" -body {
    scuvi layout --cells bias_lines
} -result {1 {} {scuvi layout: layout: unknown option --cells; usage: scuvi layout ?--sizes FILE? ?--out DIR? ?--cell CELL?}}

test readers-layout-unknown-cell "bin/scuvi layout with a cell that is not drawn exits 1 naming it" -body {
    list {*}[scuvi layout --cell max_selector --out [file join $run layout_max_selector]] \
        [file exists [file join $run layout_max_selector]]
} -result {1 {} {scuvi layout: layout: --cell max_selector is not a drawn cell; the drawn cells are vi_cell_n, vi_cell_p, current_sense_n, current_sense_p, bias_lines} 0}

foreach {command form} {
    netlist {--sizes FILE --out DIR}
    schematic {--sizes FILE --out DIR}
    headroom {--sizes FILE --spec FILE --bias FILE --tables DIR --limits FILE --report FILE}
} {
    set last [expr {$command eq "headroom" ? "--report" : "--out"}]
    test readers-$command-no-value "bin/scuvi $command with $last last and no value exits 1 with its options" -body {
        scuvi $command $last
    } -result [list 1 {} "scuvi $command: $command: options come in pairs: $form"]
}

# An empty --out would fall back to the committed views, so it is refused.
foreach {command option} {netlist --out netlist --sizes schematic --out schematic --sizes} {
    test readers-$command-empty$option "bin/scuvi $command with an empty $option exits 1 naming the option" -body {
        scuvi $command $option {}
    } -result [list 1 {} "scuvi $command: $command: $option has an empty value"]
}

# The process count of check reaches ngspice::batch, which a stand-in replaces here so that
# no deck runs. The stand-in gives every figure a deck asks for the value 1.
proc fake_batch {jobs {processes 2}} {
    lappend ::batches $processes
    return [lmap job $jobs {
        set found {}
        foreach {figure count} [dict get [lrange $job 2 end] -figures] {
            dict set found $figure [lrepeat $count 1.0]
        }
        dict create figures $found
    }]
}

# a checkout of its own, so that the decks go under the run folder
set checkout [file join $run checkout]
file mkdir $checkout
foreach folder {design signoff benches} {
    file link -symbolic [file join $checkout $folder] [file join $root $folder]
}

set stand_in {
    set batches {}
    set saved_processes $::scuvi::check::processes
    set saved_ic $::scuvi::check::ic
    set saved_currents [list $::scuvi::check::loop_current $::scuvi::check::sense_current]
    rename ::scuvi::ngspice::batch ::readers_batch
    proc ::scuvi::ngspice::batch {jobs {processes 2}} {fake_batch $jobs $processes}
}
set restore {
    rename ::scuvi::ngspice::batch {}
    rename ::readers_batch ::scuvi::ngspice::batch
    set ::scuvi::check::processes $saved_processes
    set ::scuvi::check::ic $saved_ic
    lassign $saved_currents ::scuvi::check::loop_current ::scuvi::check::sense_current
}

test readers-check-processes-default "check thd and loop run two decks at once unless told" -setup $stand_in -body {
    set ::scuvi::check::processes 5
    scuvi::check::main $checkout thd --report [file join $run default_thd.md]
    scuvi::check::main $checkout loop --report [file join $run default_loop.md]
    set batches
} -cleanup $restore -result {2 2}

test readers-check-processes-given "check thd and loop run as many decks at once as --processes gives" -setup $stand_in -body {
    scuvi::check::main $checkout thd --processes 1 --report [file join $run one_thd.md]
    scuvi::check::main $checkout loop --processes 3 --report [file join $run three_loop.md]
    list $batches $::scuvi::check::processes
} -cleanup $restore -result {{1 3} 3}

test readers-check-thd-arguments "thd and thd_runs take their present arguments and the count from the namespace" -setup $stand_in -body {
    set ::scuvi::check::processes 4
    set ::scuvi::check::ic 2e-6
    set sizes_path [file join $checkout design vi_converter.sizes]
    scuvi::check::thd $checkout $sizes_path [file join $run thd_three.md]
    scuvi::check::thd $checkout $sizes_path [file join $run thd_four.md] [file join $run thd_four]
    scuvi::check::thd_runs $checkout $committed design/vi_converter.sizes
    scuvi::check::thd_runs $checkout $committed design/vi_converter.sizes [file join $run thd_runs_four]
    list $batches [file exists [file join $checkout build check thd tt_025C_1v80_clean]] \
        [file exists [file join $run thd_four tt_025C_1v80_doubled]] [file exists [file join $run thd_runs_four tt_025C_1v80_clean]]
} -cleanup $restore -result {{4 4 4 4} 1 1 1}

foreach count {0 -1 1.5 two 0x2 02} {
    test readers-check-processes-$count "bin/scuvi check thd --processes $count exits 1" -body {
        scuvi check thd --processes $count --report [file join $run processes_$count.md]
    } -result [list 1 {} "scuvi check: check: --processes $count is not a positive integer"]
}

test readers-check-processes-no-value "bin/scuvi check thd with --processes last and no value exits 1 with the usage" -body {
    scuvi check thd --processes
} -result {1 {} {scuvi check: usage: scuvi check thd|loop ?--sizes FILE? ?--bias FILE? ?--report FILE? ?--processes N?}}

cleanupTests

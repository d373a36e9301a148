package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests search]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::converter
package require scuvi::tuning
package require scuvi::size
package require scuvi::sizes
package require scuvi::cells
package require scuvi::corners
package require scuvi::tables

set limits [file join $root signoff vi_converter.limits.toml]
set corners [scuvi::corners::read $limits]
set inputs [scuvi::size::inputs [file join $root design spec.tcl]]
set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set bias [scuvi::size::bias [file join $root design vi_converter.bias]]
set cell [scuvi::cells::n_model $sizes]
set vdd [dict get $inputs target vdd]
set output [dict get $inputs bias_point output]
set typical [dict get $inputs target corner]
set tables [scuvi::size::corner_tables [file join $root build tables] [scuvi::size::corner_named $corners $typical]]

# A table whose current falls from the first to the second VGS row on every curve, or on
# the curves of one length, as a garbled row would leave it. Every lookup by current or
# gm/ID meets that row, so no lookup may pass over it.
proc garbled {table {length {}}} {
    set curves [dict get $table curves]
    dict for {key curve} $curves {
        if {$length ne "" && [lindex $key 0] != $length} continue
        set id [dict get $curve id]
        lset id 1 [expr {[lindex $id 0] / 2}]
        dict set curves $key id $id
    }
    dict set table curves $curves
    return $table
}

# The result of a script as {code errorcode message}, code 0 when it returns.
proc outcome {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [expr {$code ? [dict get $options -errorcode] : ""}] $message]
}

proc refused {script} {
    lassign [uplevel 1 [list outcome $script]] code errorcode message
    list $code [lrange $errorcode 0 1]
}

# range refusals
test search-range-code "a lookup outside the table carries SCUVI RANGE, a garbled one does not" -body {
    set table [dict get $tables nfet_01v8]
    list [refused {scuvi::tables::lookup $table 1 0.3 0 vgs 1.9}] \
        [refused {scuvi::tables::lookup $table 1 0.05 0 vgs 0.9}] \
        [refused {scuvi::tables::lookup $table 1 0.3 0 density 1.0}] \
        [refused {scuvi::tables::saturated $table 1 1.9 0 vgs 1.9}] \
        [refused {scuvi::tables::lookup [garbled $table] 1 0.3 0 density 1e-6}] \
        [refused {scuvi::tables::lookup $table 3 0.3 0 vgs 0.9}]
} -result {{1 {SCUVI RANGE}} {1 {SCUVI RANGE}} {1 {SCUVI RANGE}} {1 {SCUVI RANGE}} {1 NONE} {1 NONE}}

# plan_device
test search-plan-range "a finger count whose current lies past the tables is passed over and the next one taken" -body {
    set table [dict get $tables nfet_01v8]
    set size [scuvi::converter::plan_device $table nfet_01v8 1e-3 10 test]
    set fewer [expr {[dict get $size fingers] - 1}]
    list [expr {$fewer > 0}] \
        [refused {scuvi::tables::lookup $table [dict get $size l] 0.3 0 density [expr {1e-3 / $fewer}]}]
} -result {1 {1 {SCUVI RANGE}}}

test search-plan-refused "a current that no device carries is refused with SCUVI REFUSED" -body {
    refused {scuvi::converter::plan_device [dict get $tables nfet_01v8] nfet_01v8 1 10 test}
} -result {1 {SCUVI REFUSED}}

test search-plan-garbled "a garbled row at the first length stops the search, though other lengths would serve" -body {
    set table [dict get $tables nfet_01v8]
    set first [lindex [dict get $table lengths] 0]
    lassign [outcome {scuvi::converter::plan_device [garbled $table $first] nfet_01v8 1e-6 10 test}] code errorcode message
    list $code $errorcode [string match "tables: ID falls with VGS at * V (*)" $message] \
        [dict get [scuvi::converter::plan_device $table nfet_01v8 1e-6 10 test] model]
} -result {1 NONE 1 nfet_01v8}

test search-plan-missing "a table that lacks the curve at VDS = 0.3 V stops the search" -body {
    set table [dict get $tables nfet_01v8]
    set curves [dict get $table curves]
    dict unset curves [list [lindex [dict get $table lengths] 0] 0.3 0.0]
    dict set table curves $curves
    lassign [outcome {scuvi::converter::plan_device $table nfet_01v8 1e-6 10 test}] code errorcode message
    list $code [lindex $errorcode 0] $message
} -result {1 TCL {key "0.5 0.3 0.0" not known in dictionary}}

# tuning::drain_point
proc drain {tables cell i3} {
    scuvi::tuning::drain_point $tables $cell $i3 1.4 $::output
}

test search-drain-range "a tail of one finger past the tables at 3 x 50 uA gives no point, at 3 x 2 uA it gives one" -body {
    set narrow [dict replace $cell M7 [dict replace [dict get $cell M7] fingers 1]]
    list [drain $tables $narrow 5e-5] [dict exists [drain $tables $narrow 2e-6] g7]
} -result {{} 1}

test search-drain-garbled "a garbled row in the tail's table stops the loop" -body {
    set broken $tables
    dict set broken nfet_01v8 [garbled [dict get $tables nfet_01v8]]
    lassign [outcome {drain $broken $cell 2e-6}] code errorcode message
    list $code $errorcode [string match "tables: ID falls with VGS at * V (nfet_01v8 at $typical, *)" $message]
} -result {1 NONE 1}

test search-drain-missing "a tail table that lacks its lengths stops the loop" -body {
    set broken $tables
    dict set broken nfet_01v8 [dict remove [dict get $tables nfet_01v8] lengths]
    lassign [outcome {drain $broken $cell 2e-6}] code errorcode message
    list $code [lindex $errorcode 0] $message
} -result {1 TCL {key "lengths" not known in dictionary}}

# converter::worst_tuning
proc worst {corner_tables names cell {top 20e-6}} {
    scuvi::converter::worst_tuning $corner_tables $names $cell [dict get $::bias i0] $top $::output $::vdd
}
set two [dict create tt_025C_1v80 $tables \
    fs_n40C_1v80 [scuvi::size::corner_tables [file join $root build tables] [scuvi::size::corner_named $corners fs_n40C_1v80]]]

test search-worst-order "the least ratio is found in either order of the corners" -body {
    set forward [worst $two {tt_025C_1v80 fs_n40C_1v80} $cell]
    set backward [worst $two {fs_n40C_1v80 tt_025C_1v80} $cell]
    set ratios [lmap name {tt_025C_1v80 fs_n40C_1v80} {lindex [worst $two [list $name] $cell] 0}]
    list [expr {$forward eq $backward}] [lindex $forward 1] \
        [expr {[lindex $forward 0] == min([lindex $ratios 0], [lindex $ratios 1])}] \
        [expr {[lindex $ratios 0] != [lindex $ratios 1]}]
} -result {1 tt_025C_1v80 1 1}

test search-worst-range "a tail that carries nothing at the top of the range counts as a ratio of 0" -body {
    set narrow [dict replace $cell M7 [dict replace [dict get $cell M7] fingers 1]]
    worst $two {tt_025C_1v80} $narrow 1e-3
} -result {0.0 tt_025C_1v80}

test search-worst-garbled "a garbled row in one corner's tail table stops the search instead of reading as no tuning" -body {
    set broken $two
    dict set broken fs_n40C_1v80 nfet_01v8 [garbled [dict get $two fs_n40C_1v80 nfet_01v8]]
    lassign [outcome {worst $broken {tt_025C_1v80 fs_n40C_1v80} $cell}] code errorcode message
    list $code $errorcode [string match "tables: ID falls with VGS at * V (nfet_01v8 at fs_n40C_1v80, *)" $message]
} -result {1 NONE 1}

test search-worst-missing "a corner with no tables stops the search" -body {
    lassign [outcome {worst $two {tt_025C_1v80 ss_n40C_1v80} $cell}] code errorcode message
    list $code [lindex $errorcode 0] $message
} -result {1 TCL {key "ss_n40C_1v80" not known in dictionary}}

# size::triple_candidates and size_shift
set triple_target [dict create gm 25e-6 ic_n 2e-6 common_mode 1.2 output $output]
set triple_choice [dict get $inputs vi_cell_n triple]

test search-triple-range "candidates past the tables are passed over, the rest kept" -body {
    set table [dict get $tables nfet_01v8_lvt]
    set all [scuvi::size::triple_candidates $table $triple_choice $triple_target]
    set starved [scuvi::size::triple_candidates $table $triple_choice [dict replace $triple_target ic_n 5e-3]]
    list [expr {[llength $all] > 0}] [expr {[llength $starved] < [llength $all]}]
} -result {1 1}

test search-triple-garbled "a garbled row in the triple's table stops the search" -body {
    set table [garbled [dict get $tables nfet_01v8_lvt]]
    lassign [outcome {scuvi::size::triple_candidates $table $triple_choice $triple_target}] code errorcode message
    list $code $errorcode [string match "tables: ID falls with VGS at * V (*)" $message]
} -result {1 NONE 1}

test search-triple-missing "a target without a common mode stops the search" -body {
    set table [dict get $tables nfet_01v8_lvt]
    lassign [outcome {scuvi::size::triple_candidates $table $triple_choice [dict remove $triple_target common_mode]}] code errorcode message
    list $code [lindex $errorcode 0] $message
} -result {1 TCL {key "common_mode" not known in dictionary}}

test search-shift-garbled "a garbled row in the diode's table stops the level-shift search" -body {
    set broken $tables
    set choice [dict get $inputs vi_cell_n shift]
    dict set broken [dict get $choice model] [garbled [dict get $tables [dict get $choice model]]]
    lassign [outcome {scuvi::size::size_shift $broken $choice [dict get $cell M4] {{2e-6 0.5}}}] code errorcode message
    list $code $errorcode [string match "tables: ID falls with VGS at * V (*)" $message]
} -result {1 NONE 1}

test search-shift-refused "a VSD of M4 past the diode's body grid leaves no candidate and is refused with SCUVI REFUSED" -body {
    set choice [dict get $inputs vi_cell_n shift]
    refused {scuvi::size::size_shift $tables $choice [dict get $cell M4] {{2e-6 1.3}}}
} -result {1 {SCUVI REFUSED}}

# loop_cells
proc loop_quantities {} {
    scuvi::converter::quantities $::inputs 1 [dict get $::bias copy] [dict get $::bias line] [dict get $::bias gm_cell]
}

test search-loop-range "a unit current past its table is refused with SCUVI REFUSED" -body {
    set changed $inputs
    dict set changed loop vi_cell_p M15 current {1e4 * ic_p}
    dict set changed loop vi_cell_p M15 fingers 1
    dict unset changed loop vi_cell_p M15 line
    lassign [outcome {scuvi::converter::loop_cells $tables $changed [loop_quantities] $cell}] code errorcode message
    list $code $errorcode [string match "size: loop vi_cell_p M15: tables: ID/W = * is outside the table's *" $message]
} -result {1 {SCUVI REFUSED} 1}

test search-loop-model "a unit of an unknown model is a fault of the inputs, not a refusal" -body {
    set changed $inputs
    dict set changed loop vi_cell_p M16 model nfet_03v3
    lassign [outcome {scuvi::converter::loop_cells $tables $changed [loop_quantities] $cell}] code errorcode message
    list $code [lindex $errorcode 0] $message
} -result {1 NONE {size: loop vi_cell_p M16 names an unknown model nfet_03v3}}

# the whole search on a tables folder with one garbled table
proc tables_folder {name garble} {
    set folder [file join $::runs $name]
    foreach corner $::corners {
        foreach flavour $::scuvi::tables::flavours {
            set source [scuvi::tables::path [file join $::root build tables] $flavour $corner]
            set target [scuvi::tables::path $folder $flavour $corner]
            file mkdir [file dirname $target]
            if {"[dict get $corner name] $flavour" ne $garble} {
                file link -symbolic $target $source
                continue
            }
            # the current of the second VGS row of every curve halved
            set lines {}
            set previous {}
            set channel [open $source r]
            while {[gets $channel line] >= 0} {
                if {![string match "#*" $line] && [lindex $line 3] == 0.01} {
                    lset line 4 [format %.6e [expr {[lindex $previous 4] / 2}]]
                }
                lappend lines $line
                set previous $line
            }
            close $channel
            set channel [open $target w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
    return $folder
}

proc size_command {name args} {
    set command [list [info nameofexecutable] [file join $::root bin scuvi] size {*}$args \
        --out [file join $::runs $name.sizes] --bias [file join $::runs $name.bias] \
        --report [file join $::runs $name.md] --confirm no]
    set errors [file join $::runs $name.stderr]
    set status [catch {exec {*}$command 2> $errors} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    list $status $text [file exists [file join $::runs $name.sizes]]
}

test search-size-garbled "bin/scuvi size on a garbled table stops with the table's fault, not with no sizing" -body {
    set folder [tables_folder garbled "$typical nfet_01v8_lvt"]
    size_command garbled --gm 50u --vdd 1.8 --ic 2u:20u --tables $folder
} -match glob -result {1 {scuvi size: tables: ID falls with VGS at * V (nfet_01v8_lvt at tt_025C_1v80, *)} 0}

cleanupTests

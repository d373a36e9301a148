package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::sizes
package require scuvi::cells

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set run [file join $root build views sizes]
file delete -force $run
file mkdir $run

# Runs bin/scuvi and returns its exit status and what it printed on stderr.
proc scuvi {args} {
    set command [list [info nameofexecutable] [file join $::root bin scuvi] {*}$args]
    set errors [file join $::run stderr.txt]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set output [string trim [read $channel]]
    close $channel
    return [list $status $output]
}

# reader
test sizes-read-committed "the committed sizes are read" -body {
    dict get [scuvi::sizes::read [file join $root design vi_converter.sizes]] vi_cell_n M3
} -result {model nfet_01v8_lvt w 1 l 4 fingers 3}

test sizes-read-one-finger "one finger, the least, is accepted" -body {
    dict get [scuvi::sizes::read [file join $root design vi_converter.sizes]] vi_cell_n M14 fingers
} -result 1

foreach {name file message} {
    missing sizes_missing {sizes: cannot read *tests/cases/sizes_missing}
    garbled sizes_garbled.sizes {sizes: *sizes_garbled.sizes is not a Tcl dict of cells}
    fingers-zero sizes_fingers_zero.sizes {sizes: *sizes_fingers_zero.sizes, vi_cell_n M3 has fingers = 0, which is not a positive integer}
    unknown-model sizes_nokit.sizes {sizes: *sizes_nokit.sizes, vi_cell_n M5 names an unknown model nokit}
} {
    test sizes-read-$name "sizes::read refuses $file" -body {
        scuvi::sizes::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# The reader knows no topology, so a missing device passes it and is caught
# by cells::check_sizes, which every view generator calls.
test sizes-read-no-m7 "sizes::read takes sizes without M7, check_sizes refuses them" -body {
    set sizes [scuvi::sizes::read [file join $cases sizes_no_m7.sizes]]
    list [dict exists $sizes vi_cell_n M7] [catch {scuvi::cells::check_sizes vi_cell_n $sizes} message] $message
} -result {0 1 {cells: the sizes of vi_cell_n lack device M7}}

# cells the reader knows
test sizes-known "the known cells are the drawn ones and then the planned ones" -body {
    list [scuvi::cells::known] [expr {[scuvi::cells::known] eq [concat [scuvi::cells::drawn] [scuvi::cells::planned]]}]
} -result {{vi_cell_n vi_cell_p current_sense_n current_sense_p bias_lines max_selector output_stage bias_reference} 1}

test sizes-planned-spec "the planned cells are those of the plan in design/spec.tcl" -body {
    set spec [scuvi::sizes::dict_file sizes [file join $root design spec.tcl] sections]
    expr {[dict keys [dict get $spec plan]] eq [scuvi::cells::planned]}
} -result 1

test sizes-committed-cells "the committed sizes hold every known cell" -body {
    expr {[dict keys [scuvi::sizes::read [file join $root design vi_converter.sizes]]] eq [scuvi::cells::known]}
} -result 1

proc write_sizes {name sizes} {
    set path [file join $::run $name.sizes]
    set channel [open $path w]
    dict for {cell devices} $sizes {
        puts $channel [list $cell $devices]
    }
    close $channel
    return $path
}

set spare_cell {spare_cell {M1 {model nfet_01v8 w 1 l 1 fingers 1}}}
set committed [scuvi::sizes::read [file join $root design vi_converter.sizes]]
foreach {name sizes} [list \
    last [dict merge $committed $spare_cell] \
    first [dict merge $spare_cell $committed] \
    alone $spare_cell \
    case [dict merge $committed {Vi_cell_n {M1 {model nfet_01v8 w 1 l 1 fingers 1}}}]] {
    set cell [lindex [dict keys [dict remove $sizes {*}[scuvi::cells::known]]] 0]
    test sizes-read-unknown-cell-$name "sizes::read refuses the cell $cell, which is neither drawn nor planned, placed $name" -body {
        scuvi::sizes::read [write_sizes unknown_$name $sizes]
    } -returnCodes error -result "sizes: [file join $run unknown_$name.sizes] holds the cell $cell, which is neither drawn\
        nor planned; the cells are vi_cell_n, vi_cell_p, current_sense_n, current_sense_p, bias_lines, max_selector,\
        output_stage, bias_reference"
}

test sizes-read-planned-alone "sizes of one planned cell are read" -body {
    dict keys [scuvi::sizes::read [write_sizes planned_alone [dict create output_stage [dict get $committed output_stage]]]]
} -result output_stage

# bin/scuvi schematic
foreach {name file message} {
    missing sizes_missing {scuvi schematic: sizes: cannot read *tests/cases/sizes_missing}
    garbled sizes_garbled.sizes {scuvi schematic: sizes: *sizes_garbled.sizes is not a Tcl dict of cells}
    fingers-zero sizes_fingers_zero.sizes {scuvi schematic: sizes: *vi_cell_n M3 has fingers = 0, which is not a positive integer}
    unknown-model sizes_nokit.sizes {scuvi schematic: sizes: *vi_cell_n M5 names an unknown model nokit}
    no-m7 sizes_no_m7.sizes {scuvi schematic: cells: the sizes of vi_cell_n lack device M7}
} {
    test sizes-schematic-$name "bin/scuvi schematic exits 1 on $file and writes nothing" -body {
        set out [file join $run schematic_$name]
        lassign [scuvi schematic --sizes [file join $cases $file] --out $out] status output
        list $status [string match $message $output] [file exists $out]
    } -result {1 1 0}
}

test sizes-schematic-good "bin/scuvi schematic exits 0 on the committed sizes" -body {
    set out [file join $run schematic_good]
    lassign [scuvi schematic --out $out] status output
    list $status $output [lsort [glob -tails -directory $out *]]
} -result {0 {} {bias_lines.sch bias_lines.sym current_sense_n.sch current_sense_n.sym current_sense_p.sch current_sense_p.sym vi_cell_n.sch vi_cell_n.sym vi_cell_p.sch vi_cell_p.sym}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::sizes
package require scuvi::layout
package require scuvi::netlist
package require scuvi::cells

set root [file dirname [file dirname [file normalize [info script]]]]
set committed [scuvi::sizes::read [file join $root design vi_converter.sizes]]

proc finger_counts {placement} {
    set counts {}
    foreach finger [dict get $placement fingers] {
        dict incr counts [dict get $finger name]
    }
    return $counts
}

# common-centroid order
test order-triple "equal triple gives ABCCBA" -body {
    scuvi::layout::order {M1 2 M2 2 M3 2}
} -result {M1 M2 M3 M3 M2 M1}

test order-doubled "a doubled reference keeps the row symmetric" -body {
    scuvi::layout::order {M1 2 M2 2 M3 4}
} -result {M1 M2 M3 M3 M3 M3 M2 M1}

test order-doubled-first "the doubled device listed first" -body {
    scuvi::layout::order {M3 4 M1 2 M2 2}
} -result {M3 M1 M2 M3 M3 M2 M1 M3}

test order-mirror "a mirror is interdigitated around its odd finger" -body {
    scuvi::layout::order {M4 4 M5 4 M10 1}
} -result {M4 M5 M4 M5 M10 M5 M4 M5 M4}

test order-mirror-swapped "the same mirror listed the other way round" -body {
    scuvi::layout::order {M5 4 M4 4 M10 1}
} -result {M5 M4 M5 M4 M10 M4 M5 M4 M5}

test order-zero "a device with no finger is refused" -body {
    scuvi::layout::order {M1 2 M2 0}
} -returnCodes error -match glob -result "*M2 has 0 fingers*"

test order-garbled "a count that is not a number is refused" -body {
    scuvi::layout::order {M1 two}
} -returnCodes error -match glob -result "*M1 has two fingers*"

# placement
test place-counts "every finger of the sizes is placed, with one dummy at each row end" -body {
    set placement [scuvi::layout::place $committed vi_cell_n]
    set counts [finger_counts $placement]
    set wrong {}
    dict for {name size} [dict get $committed vi_cell_n] {
        if {[dict get $counts $name] != [dict get $size fingers]} {lappend wrong $name}
    }
    list $wrong [expr {[dict get $counts dummy] == 2 * [dict size [scuvi::layout::rows vi_cell_n]]}]
} -result {{} 1}

test place-counts-cells "every drawn cell places all its fingers, with one dummy at each row end" -body {
    set wrong {}
    foreach cell [scuvi::cells::drawn] {
        set counts [finger_counts [scuvi::layout::place $committed $cell]]
        dict for {name size} [dict get $committed $cell] {
            if {[dict get $counts $name] != [dict get $size fingers]} {lappend wrong "$cell $name"}
        }
        if {[dict get $counts dummy] != 2 * [dict size [scuvi::layout::rows $cell]]} {lappend wrong "$cell dummies"}
    }
    set wrong
} -result {}

# The slots of one row, left to right, and the row's ring. A row's fingers share one centre line.
proc row_slots {cell row} {
    set placement [scuvi::layout::place $::committed $cell]
    set member [lindex [dict get [scuvi::layout::rows $cell] $row] 0]
    set fingers [dict get $placement fingers]
    set cy [dict get [lsearch -inline -index 1 $fingers $member] cy]
    set chosen [lmap finger $fingers {expr {[dict get $finger cy] == $cy ? $finger : [continue]}}]
    set slots [lmap finger [lsort -real -command {apply {{a b} {expr {[dict get $a cx] < [dict get $b cx] ? -1 : 1}}}} $chosen] {
        dict get $finger name
    }]
    return [list $slots [lsearch -inline -index 1 [dict get $placement rings] $row]]
}

# The largest distance of a device's finger centroid from the centre of the row's devices, in finger pitches.
proc centroid_offset {slots} {
    set inner [lrange $slots 1 end-1]
    set centre [expr {([llength $inner] - 1) / 2.0}]
    set sums {}
    set index 0
    foreach name $inner {
        dict lappend sums $name $index
        incr index
    }
    set worst 0.0
    dict for {name positions} $sums {
        set mean [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
        set worst [expr {max($worst, abs($mean - $centre))}]
    }
    return $worst
}

test place-p-triple "the P triple is one row of its three devices between two dummies, centred within a fifth of a pitch, in an n+ ring at s" -body {
    lassign [row_slots vi_cell_p triple] slots ring
    list [lindex $slots 0] [lindex $slots end] [lsort -unique [lrange $slots 1 end-1]] \
        [expr {[centroid_offset $slots] <= 0.2 + 1e-9}] [dict get $ring kind] [dict get $ring rail]
} -result {dummy dummy {M1 M2 M3} 1 p s}

# each ring's stub is the only one that starts at the ring's bottom edge
test place-p-triple-well "the P triple's ring, tap stub and dummies are on s, the other rows of vi_cell_p on their body" -body {
    set p_placement [scuvi::layout::place $committed vi_cell_p]
    set p_rails {}
    foreach p_ring [dict get $p_placement rings] {
        set p_nets [lmap p_stub [lsearch -all -inline -exact -real -index 1 [dict get $p_placement stubs] [dict get $p_ring y0]] {
            lindex $p_stub 3
        }]
        lappend p_rails [dict get $p_ring row] [dict get $p_ring rail] $p_nets
    }
    set p_triple_y [dict get [lsearch -inline -index 1 [dict get $p_placement fingers] M1] cy]
    set p_dummies [lmap p_finger [dict get $p_placement fingers] {
        expr {[dict get $p_finger name] eq "dummy" && [dict get $p_finger cy] == $p_triple_y
            ? [dict get $p_finger nets] : [continue]}
    }]
    list $p_rails $p_dummies
} -cleanup {
    unset -nocomplain p_placement p_rails p_ring p_nets p_stub p_triple_y p_dummies p_finger
} -result {{sink vss vss common_gate vss vss triple s s compensation vdd vdd tail vdd vdd} {{s s s} {s s s}}}

test place-mixed-bodies "a row whose devices have different bodies is refused" -body {
    set p_topology [scuvi::cells::devices vi_cell_p]
    dict set p_topology M2 {out2 inn s vdd}
    scuvi::layout::rail $p_topology vi_cell_p triple {M1 M2 M3}
} -cleanup {
    unset -nocomplain p_topology
} -returnCodes error -result {layout: row triple of vi_cell_p mixes bodies s and vdd}

test place-sense-mirrors "each sensing input's copies sit between the fingers of its shunt, in a ring of their own" -body {
    set found {}
    foreach {cell copies} {current_sense_n M4 current_sense_p {M4 M5}} {
        lassign [row_slots $cell mirror] slots ring
        set inner [lrange $slots 1 end-1]
        set first [lsearch $inner M1]
        set last [lsearch -all $inner M1]
        set last [lindex $last end]
        set between 1
        foreach copy $copies {
            foreach index [lsearch -all $inner $copy] {
                if {$index < $first || $index > $last} {set between 0}
            }
        }
        set rings [llength [lsearch -all -index 1 [dict get [scuvi::layout::place $committed $cell] rings] mirror]]
        lappend found $cell $between [dict get $ring kind] $rings
    }
    set found
} -result {current_sense_n 1 p 1 current_sense_p 1 n 1}

# the variant that the reference_doubled fault builds: M3 at twice the fingers of M1
set doubled $committed
dict set doubled vi_cell_n M3 fingers [expr {2 * [dict get $committed vi_cell_n M1 fingers]}]

test place-doubled "the placer takes M3 at twice the fingers of M1" -body {
    set counts [finger_counts [scuvi::layout::place $doubled vi_cell_n]]
    expr {[dict get $counts M3] == 2 * [dict get $counts M1]}
} -result 1

test place-rows-end-in-dummies "each row begins and ends with a dummy" -body {
    set placement [scuvi::layout::place $committed vi_cell_n]
    set fingers [dict get $placement fingers]
    list [dict get [lindex $fingers 0] name] [dict get [lindex $fingers end] name]
} -result {dummy dummy}

test place-short-length "a length below the floor plan's 0.5 um is refused" -body {
    set sizes $committed
    dict set sizes vi_cell_n M1 l 0.45
    scuvi::layout::place $sizes vi_cell_n
} -returnCodes error -match glob -result "*M1 has l = 0.45 um*"

test place-length-at-limit "a length of exactly 0.5 um is drawn" -body {
    set sizes $committed
    dict set sizes vi_cell_n M1 l 0.5
    dict set sizes vi_cell_n M2 l 0.5
    dict set sizes vi_cell_n M3 l 0.5
    set fingers [dict get [scuvi::layout::place $sizes vi_cell_n] fingers]
    set lengths {}
    foreach finger $fingers {
        if {[dict get $finger name] in {M1 M2 M3}} {lappend lengths [dict get $finger l]}
    }
    lsort -unique $lengths
} -result 0.5

test place-row-full "a row of 64 fingers, the most one row holds, is placed" -body {
    set sizes $committed
    dict set sizes vi_cell_n M7 fingers 62
    dict set sizes vi_cell_n M14 fingers 2
    set counts [finger_counts [scuvi::layout::place $sizes vi_cell_n]]
    list [dict get $counts M7] [dict get $counts M14]
} -result {62 2}

test place-row-past "a row of 65 fingers is refused, though each device is under the bound" -body {
    set sizes $committed
    dict set sizes vi_cell_n M7 fingers 63
    dict set sizes vi_cell_n M14 fingers 2
    scuvi::layout::place $sizes vi_cell_n
} -returnCodes error -result "layout: row tail of vi_cell_n holds 65 fingers, more than the 64 that one row of the floor plan holds"

test place-mixed-models "a row of two models is refused" -body {
    set sizes $committed
    dict set sizes vi_cell_n M2 model nfet_01v8
    scuvi::layout::place $sizes vi_cell_n
} -returnCodes error -match glob -result "*row triple mixes models*"

test place-unknown-cell "a cell without a floor plan is refused" -body {
    scuvi::layout::place {nokit {M1 {model nfet_01v8 w 1 l 1 fingers 1}}} nokit
} -returnCodes error -match glob -result "*nokit*"

test place-ports-on-trunks "every port of the cell has a labelled trunk" -body {
    set placement [scuvi::layout::place $committed vi_cell_n]
    lsort [dict keys [dict get $placement trunks]]
} -match glob -result "*cgr*inn*inp*nl*out1*out2*pgate*vcm*vdd*vss*"

test layout-missing-sizes "a missing sizes file stops the layout" -body {
    scuvi::layout::main $root --sizes [file join $root tests cases sizes_missing] --out [file join $root build tests layout_missing]
} -returnCodes error -match glob -result "*cannot read*"

test layout-garbled-sizes "a garbled sizes file stops the layout" -body {
    scuvi::layout::main $root --sizes [file join $root tests cases sizes_garbled.sizes] --out [file join $root build tests layout_garbled]
} -returnCodes error -match glob -result "*not a Tcl dict*"

# The doubled reference must come through Magic's DRC and the match, because
# the reference_doubled fault builds exactly this variant. signoff makes both checks,
# and the test fails where signoff or Magic is missing.
# options
foreach {name arguments message} {
    no-value {--cell bias_lines --out} {layout: options come in pairs: --cell bias_lines --out}
    no-value-first {--out} {layout: options come in pairs: --out}
    empty-out {--out {}} {layout: --out has an empty value}
    empty-sizes {--sizes {} --cell bias_lines} {layout: --sizes has an empty value}
    unknown-option {--cells bias_lines} {layout: unknown option --cells}
    unknown-cell {--cell max_selector} {layout: --cell max_selector is not a drawn cell; the drawn cells are vi_cell_n, vi_cell_p, current_sense_n, current_sense_p, bias_lines}
} {
    test layout-main-$name "layout::main refuses $arguments before it builds" -body {
        scuvi::layout::main $root {*}$arguments
    } -returnCodes error -result [expr {$name eq "unknown-cell" ? $message
        : "$message; usage: scuvi layout ?--sizes FILE? ?--out DIR? ?--cell CELL?"}]
}

test layout-doubled-signoff "the M3-doubled variant passes drc and lvs in signoff" -body {
    set out [file join $root build tests m3_doubled]
    file delete -force $out
    file mkdir $out
    set sizes_path [file join $out m3_doubled.sizes]
    set channel [open $sizes_path w]
    dict for {cell devices} $doubled {
        puts $channel [list $cell $devices]
    }
    close $channel
    scuvi::layout::main $root --sizes $sizes_path --out $out --cell vi_cell_n
    scuvi::netlist::main $root --sizes $sizes_path --out $out
    set here [pwd]
    cd $root
    catch {exec signoff run tests/cases/layout_m3_doubled.toml --only drc,lvs 2>@1} output
    cd $here
    set verdicts {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(drc|lvs)\s} $line -> verdict check]} {
            lappend verdicts $check $verdict
        }
    }
    lsort -stride 2 $verdicts
} -result {drc PASS lvs PASS}

test layout-tool-missing "the layout fails when Magic is not on PATH" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $root build tests empty_path]
    set status [catch {scuvi::layout::main $root --out [file join $root build tests no_magic]} message]
    set ::env(PATH) $saved
    list $status $message
} -match glob -result "1 *magic is not on PATH*"

cleanupTests

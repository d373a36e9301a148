package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::sizes
package require scuvi::cells
set root [file dirname [file dirname [file normalize [info script]]]]

test sizes-committed "the committed sizes name every device of vi_cell_n" -body {
    set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
    scuvi::cells::check_sizes vi_cell_n $sizes
    expr {[dict size [dict get $sizes vi_cell_n]] == [dict size [scuvi::cells::devices vi_cell_n]]}
} -result 1

cleanupTests

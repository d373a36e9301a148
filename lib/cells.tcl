package provide scuvi::cells 0.1

namespace eval ::scuvi::cells {
    namespace export ports devices names
}

# Port order of each cell, as the schematic, netlist and layout give it.
proc ::scuvi::cells::ports {cell} {
    switch -- $cell {
        vi_cell_n {return {vdd vss inp inn vcm out1 out2 ibias}}
        default {error "cells: no topology for cell $cell"}
    }
}

# Device connections of each cell, as name -> {drain gate source body}.
# The sizes file gives each device its model and size.
proc ::scuvi::cells::devices {cell} {
    switch -- $cell {
        vi_cell_n {
            return {
                M1  {out1 inp  s    vss}
                M2  {out2 inn  s    vss}
                M3  {d3   vcm  s    vss}
                M4  {shift ibias vdd vdd}
                M5  {d3   ibias vdd vdd}
                M6  {vdd  d3   g7   vss}
                M7  {s    g7   vss  vss}
                M8  {g7   nb   vss  vss}
                M9  {nb   nb   vss  vss}
                M10 {nb   ibias vdd vdd}
                M11 {vss  d3   vss  vss}
                M12 {ibias ibias shift vdd}
            }
        }
        default {error "cells: no topology for cell $cell"}
    }
}

# Checks that the sizes of a cell name exactly the devices of its topology.
proc ::scuvi::cells::check_sizes {cell sizes} {
    if {![dict exists $sizes $cell]} {
        error "cells: the sizes hold no cell $cell"
    }
    set wanted [lsort [dict keys [devices $cell]]]
    set given [lsort [dict keys [dict get $sizes $cell]]]
    foreach name $wanted {
        if {$name ni $given} {
            error "cells: the sizes of $cell lack device $name"
        }
    }
    foreach name $given {
        if {$name ni $wanted} {
            error "cells: the sizes of $cell name device $name, which $cell does not have"
        }
    }
}

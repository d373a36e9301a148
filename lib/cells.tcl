package provide scuvi::cells 0.1

namespace eval ::scuvi::cells {
    namespace export drawn planned known ports devices check_sizes p_well
    # cells with a topology, in the order of the sizes file
    variable drawn {vi_cell_n vi_cell_p current_sense_n current_sense_p bias_lines}
    # cells sized but not yet drawn, in the order of the sizes file
    variable planned {max_selector output_stage bias_reference}
    # the N cell's gate line diodes as the tables work them, name in the cell -> name in bias_lines
    variable line_diode {M4 M1 M12 M2 M18 M10}
}

proc ::scuvi::cells::drawn {} {
    variable drawn
    return $drawn
}

proc ::scuvi::cells::planned {} {
    variable planned
    return $planned
}

# Every cell that a sizes file may hold, drawn and planned.
proc ::scuvi::cells::known {} {
    variable drawn
    variable planned
    return [concat $drawn $planned]
}

# Port order of each cell, as the schematic, netlist and layout give it.
proc ::scuvi::cells::ports {cell} {
    switch -- $cell {
        vi_cell_n       {return {vdd vss inp inn vcm out1 out2 pgate cgr nl}}
        vi_cell_p       {return {vdd vss inp inn vcm out1 out2 cgl skg pl}}
        current_sense_n {return {vdd vss in cgn nl copy ho1 ho2}}
        current_sense_p {return {vdd vss in cgp pl copy1 copy2}}
        bias_lines      {return {vdd vss pgate cgn cgp cgl skg pl nl cgr}}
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
                M5  {d3   pgate vdd vdd}
                M7  {s    y    vss  vss}
                M13 {y    cgr  d3   vdd}
                M14 {y    nl   vss  vss}
                M16 {vss  y    vss  vss}
            }
        }
        vi_cell_p {
            return {
                M1  {out1 inp  s    s}
                M2  {out2 inn  s    s}
                M3  {d3   vcm  s    s}
                M7  {s    y    vdd  vdd}
                M13 {y    cgl  d3   vss}
                M14 {y    pl   vdd  vdd}
                M15 {d3   skg  vss  vss}
                M16 {vdd  y    vdd  vdd}
            }
        }
        current_sense_n {
            return {
                M1  {in   y    vdd  vdd}
                M2  {y    cgn  in   vdd}
                M3  {y    nl   vss  vss}
                M4  {a    y    vdd  vdd}
                M5  {vdd  y    vdd  vdd}
                M6  {copy cgn  a    vdd}
                M7  {h1   y    vdd  vdd}
                M8  {h2   y    vdd  vdd}
                M9  {ho1  cgn  h1   vdd}
                M10 {ho2  cgn  h2   vdd}
            }
        }
        current_sense_p {
            return {
                M1  {in    y    vss  vss}
                M2  {y     cgp  in   vss}
                M3  {y     pl   vdd  vdd}
                M4  {a1    y    vss  vss}
                M5  {a2    y    vss  vss}
                M6  {copy1 g1   a1   vss}
                M7  {copy2 g2   a2   vss}
                M8  {t1    pl   vdd  vdd}
                M9  {g1    a1   t1   vdd}
                M10 {b1    in   t1   vdd}
                M11 {g1    b1   vss  vss}
                M12 {b1    b1   vss  vss}
                M13 {t2    pl   vdd  vdd}
                M14 {g2    a2   t2   vdd}
                M15 {b2    in   t2   vdd}
                M16 {g2    b2   vss  vss}
                M17 {b2    b2   vss  vss}
                M18 {vss   y    vss  vss}
                M19 {vss   g1   vss  vss}
                M20 {vss   g2   vss  vss}
            }
        }
        bias_lines {
            return {
                M1 {shift pgate vdd   vdd}
                M2 {pgate pgate shift vdd}
                M3 {cgn   cgn   vdd   vdd}
                M4 {cgp   cgp   vss   vss}
                M5 {cgl   cgl   vss   vss}
                M6 {skg   cgl   skr   vss}
                M7 {skr   skg   vss   vss}
                M8 {pl    pl    vdd   vdd}
                M9 {nl    nl    vss   vss}
                M10 {cgr  cgr   vdd   vdd}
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

# The N cell as the tables work it: its own devices with the diodes of its gate lines, M1 and
# M2 of bias_lines for pgate and M10 for cgr, under the names M4, M12 and M18 that the budget
# and the loop solver use.
proc ::scuvi::cells::n_model {sizes} {
    variable line_diode
    check_sizes vi_cell_n $sizes
    check_sizes bias_lines $sizes
    set cell [dict get $sizes vi_cell_n]
    dict for {name line} $line_diode {
        dict set cell $name [dict get $sizes bias_lines $line]
    }
    return $cell
}

# Where the well of the P triple sits, as the topology of vi_cell_p has it: source when the body
# of M1 is its source, vdd when it is vdd.
proc ::scuvi::cells::p_well {} {
    lassign [dict get [devices vi_cell_p] M1] drain gate source body
    switch -- $body \
        $source {return source} \
        vdd {return vdd} \
        default {error "cells: the P triple's body is on $body, neither its source nor vdd"}
}

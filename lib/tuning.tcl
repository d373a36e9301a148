package provide scuvi::tuning 0.1
package require scuvi::tables
package require scuvi::sizes
package require scuvi::size
package require scuvi::budget

namespace eval ::scuvi::tuning {
    namespace export mirror_gate source_current drain_point loop ratio
    variable steps 24
}

# VSG of M4 carrying ic, with its VSD left by the diode M12 above it, as the budget works it.
proc ::scuvi::tuning::mirror_gate {tables cell ic vdd} {
    return [dict get [::scuvi::budget::bias_diode $tables $cell $ic] vsg4]
}

# The current of M5 at a gate drive and VSD. Below the lowest VDS of the tables the
# device is taken as linear in VSD, which holds deep in triode.
proc ::scuvi::tuning::source_current {tables cell vsg vsd} {
    set m5 [dict get $cell M5]
    set table [dict get $tables [dict get $m5 model]]
    set drains [dict get $table drains]
    set width [::scuvi::sizes::width $m5]
    if {$vsd <= 0} {
        return 0.0
    }
    set top [lindex $drains end]
    set low [lindex $drains 0]
    set at [expr {min(max($vsd, $low), $top)}]
    set density [dict get [::scuvi::tables::lookup $table [dict get $m5 l] $at 0 vgs $vsg] id_per_um]
    if {$vsd < $low} {
        set density [expr {$density * $vsd / $low}]
    }
    return [expr {$density * $width}]
}

# The tail's point when M3 carries i3: the tail carries it three times at VDS = VS. Empty
# when the tail cannot carry it.
proc ::scuvi::tuning::drain_point {tables cell i3 vcm vout} {
    set m1 [dict get $cell M1]
    set m7 [dict get $cell M7]
    set t1 [dict get $tables [dict get $m1 model]]
    set t7 [dict get $tables [dict get $m7 model]]
    set point [::scuvi::size::triple_point $t1 [::scuvi::sizes::width $m1] [dict get $m1 l] $i3 $vcm $vout]
    set vs [dict get $point vs]
    if {$vs < [lindex [dict get $t7 drains] 0]} {
        return {}
    }
    try {
        set tail [::scuvi::tables::saturated $t7 [dict get $m7 l] $vs 0 density \
            [expr {3 * $i3 / [::scuvi::sizes::width $m7]}]]
    } trap {SCUVI RANGE} {} {
        return {}
    }
    return [dict create i3 $i3 vs $vs g7 [dict get $tail vgs] gm [expr {[dict get $point gm_id] * $i3}]]
}

# The operating point of the tail loop at vin = 0. M13 holds the M3 drain, so M5 delivers a
# fixed current there, and M3 takes what the sink M14 leaves of it, the sink's drain being
# the tail gate. Where the tail needs a gate above the ceiling that M13 leaves, the loop is
# at the end of its range and M3 carries what the tail carries at the ceiling.
proc ::scuvi::tuning::loop {tables cell ic vcm vout vdd} {
    variable steps
    set vsg [mirror_gate $tables $cell $ic $vdd]
    set held [::scuvi::size::held_drain $tables $cell $ic $vdd]
    set d3 [dict get $held d3]
    set ceiling [dict get $held ceiling]
    set delivered [source_current $tables $cell $vsg [expr {$vdd - $d3}]]

    # M3 current at the sink's drain, settled on the tail gate
    set i3 [expr {$delivered - [dict get $held loop]}]
    set point {}
    for {set k 0} {$k < $steps && $i3 > 0} {incr k} {
        set point [drain_point $tables $cell $i3 $vcm $vout]
        if {$point eq "" || [dict get $point g7] > $ceiling} {
            set point {}
            break
        }
        set next [expr {$delivered - [::scuvi::size::sink_current $tables $cell $ic [dict get $point g7]]}]
        if {abs($next - $i3) < 1e-4 * $ic} {
            break
        }
        set i3 $next
    }

    # tail at the ceiling: bisect on i3 for the gate that reaches it
    if {$point eq ""} {
        set low 0.0
        set high [expr {max($i3, 0.0)}]
        for {set k 0} {$k < $steps} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            set found [drain_point $tables $cell $middle $vcm $vout]
            if {$found eq "" || [dict get $found g7] > $ceiling} {
                set high $middle
            } else {
                set low $middle
                set point $found
            }
        }
    }
    if {$point eq ""} {
        set corner [dict get [dict get $tables [dict get $cell M1 model]] corner]
        ::scuvi::size::refuse "tuning: the tail of vi_cell_n carries no current at IC = [format %.3g [expr {$ic * 1e6}]] uA and vcm = $vcm V, $corner"
    }
    return [dict merge $point [dict create d3 $d3 ceiling $ceiling delivered $delivered vsg5 $vsg]]
}

# gm at the top of the tuning range over gm at its bottom, with the points.
proc ::scuvi::tuning::ratio {tables cell ic_low ic_high vcm vout vdd} {
    set low [loop $tables $cell $ic_low $vcm $vout $vdd]
    set high [loop $tables $cell $ic_high $vcm $vout $vdd]
    return [dict create ratio [expr {[dict get $high gm] / [dict get $low gm]}] low $low high $high]
}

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

# The loop's nodes when M3 carries i3: the tail carries it three times at VDS = VS, and
# the follower puts the M3 drain at VGS6 + VGS7. Empty when the tail cannot carry it.
proc ::scuvi::tuning::drain_point {tables cell i3 follower vcm vout vdd} {
    set m1 [dict get $cell M1]
    set m6 [dict get $cell M6]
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
    set g7 [dict get $tail vgs]
    set vgs6 [dict get [::scuvi::tables::saturated [dict get $tables [dict get $m6 model]] [dict get $m6 l] \
        [expr {$vdd - $g7}] $g7 density [expr {$follower / [::scuvi::sizes::width $m6]}]] vgs]
    return [dict create i3 $i3 vs $vs g7 $g7 d3 [expr {$g7 + $vgs6}] gm [expr {[dict get $point gm_id] * $i3}]]
}

# The operating point of the tail loop at vin = 0: the current of M3 that M5 delivers at
# the drain voltage that the loop needs to carry it. The follower carries the share of ic
# that M10 and M8 copy.
proc ::scuvi::tuning::loop {tables cell ic vcm vout vdd} {
    variable steps
    set vsg [mirror_gate $tables $cell $ic $vdd]
    set follower [expr {[::scuvi::size::follower_share $cell] * $ic}]

    # bisect on i3 between nothing and 1.2 ic
    set low [expr {$ic * 1e-3}]
    set high [expr {$ic * 1.2}]
    set best {}
    for {set k 0} {$k < $steps} {incr k} {
        set i3 [expr {0.5 * ($low + $high)}]
        set point [drain_point $tables $cell $i3 $follower $vcm $vout $vdd]
        if {$point eq ""} {
            set high $i3
            continue
        }
        set delivered [source_current $tables $cell $vsg [expr {$vdd - [dict get $point d3]}]]
        dict set point delivered $delivered
        set best $point
        if {$delivered > $i3} {
            set low $i3
        } else {
            set high $i3
        }
    }
    if {$best eq ""} {
        set corner [dict get [dict get $tables [dict get $cell M1 model]] corner]
        ::scuvi::size::refuse "tuning: the tail of vi_cell_n carries no current at IC = [format %.3g [expr {$ic * 1e6}]] uA and vcm = $vcm V, $corner"
    }
    dict set best vsg5 $vsg
    return $best
}

# gm at the top of the tuning range over gm at its bottom, with the points.
proc ::scuvi::tuning::ratio {tables cell ic_low ic_high vcm vout vdd} {
    set low [loop $tables $cell $ic_low $vcm $vout $vdd]
    set high [loop $tables $cell $ic_high $vcm $vout $vdd]
    return [dict create ratio [expr {[dict get $high gm] / [dict get $low gm]}] low $low high $high]
}

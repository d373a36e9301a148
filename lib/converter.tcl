package provide scuvi::converter 0.1
package require scuvi::tables
package require scuvi::sizes
package require scuvi::cells
package require scuvi::size
package require scuvi::tuning
package require scuvi::headroom
package require scuvi::budget
package require scuvi::area
package require scuvi::offset
package require scuvi::resistor
package require scuvi::flatness

namespace eval ::scuvi::converter {
    namespace export full_scale codes quantities plan_device size_plan n_start n_cell p_cell size
    # corners where the N tail's tuning ratio binds, tried before the rest
    variable screening {fs_n40C_1v80 ss_n40C_1v80}
    variable tuning_vcm 1.4
    variable tuning_ratio 2.5
    variable p_bound 0.4
    variable n_bound 1.4
    # the common mode and the signal peak of the THD bench where the P cell's trough meets the
    # hand-over floor
    variable trough_vcm 0.3
    variable trough_peak 0.1
    # copy pairs of the plan whose relative error refers to the input
    variable copies {
        current_sense_n {M1 M4} current_sense_p {M1 M4} current_sense_p {M1 M5}
        max_selector {M2 M3} output_stage {M1 M2} output_stage {M3 M6} output_stage {M4 M5}
    }
    # the copies that meet at node X of a selector, whose error moves its selection point
    variable selection_copies {current_sense_n {M1 M4} current_sense_p {M1 M4}}
}

# The IC_N at which one cell alone gives the target gm at the N triple's Vdc.
proc ::scuvi::converter::full_scale {target} {
    return [expr {[dict get $target gm] * [dict get $target vdc_n] / 2.0}]
}

# The IC range as {i0 top}. The DAC's unit is the low end, so the top must be a whole
# number of units.
proc ::scuvi::converter::range {target} {
    lassign [dict get $target ic_range] low high
    foreach value [list $low $high] {
        ::scuvi::size::positive "the IC range" $value
    }
    if {$low >= $high} {
        error "size: the IC range runs from [format %g [expr {$low * 1e6}]] uA to [format %g [expr {$high * 1e6}]] uA, so its low end is not below its top"
    }
    set units [expr {$high / $low}]
    if {abs($units - round($units)) > 1e-6} {
        error "size: the top of the IC range, [format %g [expr {$high * 1e6}]] uA, is not a whole number of DAC units of [format %g [expr {$low * 1e6}]] uA"
    }
    if {round($units) > 15} {
        error "size: the IC range needs [expr {round($units)}] DAC units, more than the 15 of a 4-bit code"
    }
    return [list $low $high]
}

# Nominal codes to try, from 1 up to the full scale.
proc ::scuvi::converter::codes {target} {
    lassign [range $target] i0 top
    set full [full_scale $target]
    set found {}
    for {set code 1} {$code * $i0 <= $top + 1e-15} {incr code} {
        if {$code > 1 && $code * $i0 > $full * (1 + 1e-9)} break
        lappend found $code
    }
    return $found
}

# The currents and ratios that the plan's expressions name, at one code and IC_N.
proc ::scuvi::converter::quantities {inputs code copy line gm_cell {ic_n {}}} {
    set target [dict get $inputs target]
    set scale [dict get $inputs scale]
    lassign [range $target] i0 top
    if {$ic_n eq ""} {
        set ic_n [expr {$code * $i0}]
    }
    set ic_p [expr {$ic_n * [dict get $target ic_p_ratio]}]
    set nominal_n [expr {$code * $i0}]
    return [dict create i0 $i0 ic_n $ic_n ic_p $ic_p copy $copy line $line \
        sense_n [expr {[dict get $scale sense_share] * $ic_n}] \
        sense_p [expr {[dict get $scale sense_share] * $ic_p}] \
        loop [expr {[dict get $scale loop_share] * $ic_p}] \
        loop_n [expr {[dict get $inputs vi_cell_n loop_share] * $ic_n}] \
        quiescent [expr {[dict get $scale quiescent_share] * $copy * $nominal_n}] \
        gain [expr {[dict get $target gm] / ($copy * $gm_cell)}] \
        startup [expr {[dict get $scale startup_share] * $line * $i0}]]
}

proc ::scuvi::converter::current {expression quantities where} {
    set value [::scuvi::budget::current $expression $quantities "size: $where"]
    if {$value <= 0} {
        error "size: $where: the current {$expression} comes to $value A"
    }
    return $value
}

# The least gate area of one device that carries `current` with at most `vdsat` of VDSAT,
# at VDS = 0.3 V and VSB = 0, over the tables' lengths and the allowed finger counts.
proc ::scuvi::converter::plan_device {table model current vdsat where} {
    set unit [::scuvi::tables::unit_width $model]
    set best {}
    foreach l [dict get $table lengths] {
        for {set fingers 1} {$fingers <= $::scuvi::sizes::finger_limit} {incr fingers} {
            set area [expr {$fingers * $unit * $l}]
            if {$best ne "" && $area >= [dict get $best area] - 1e-9} break
            if {![::scuvi::size::allowed $model $unit $l $fingers]} continue
            try {
                set point [::scuvi::tables::lookup $table $l 0.3 0 density [expr {$current / ($fingers * $unit)}]]
            } trap {SCUVI RANGE} {} {
                continue
            }
            if {[dict get $point vdsat] > $vdsat} continue
            set best [dict create model $model w $unit l $l fingers $fingers area $area \
                vdsat [dict get $point vdsat] gm_id [dict get $point gm_id]]
        }
    }
    if {$best eq ""} {
        ::scuvi::size::refuse "size: $where: no $model of the tables' lengths and up to $::scuvi::sizes::finger_limit fingers carries [format %.3g [expr {$current * 1e6}]] uA with VDSAT at most $vdsat V, [dict get $table corner]"
    }
    return $best
}

# Every device of the plan, each at the larger of its currents at the nominal code and at the
# top of the range.
proc ::scuvi::converter::size_plan {tables inputs nominal top} {
    set cells [dict create]
    dict for {cell devices} [dict get $inputs plan] {
        dict for {name device} $devices {
            set where "$cell $name"
            set expression [dict get $device current]
            set current [expr {max([current $expression $nominal $where], [current $expression $top $where])}]
            set model [dict get $device model]
            set size [plan_device [dict get $tables $model] $model $current [dict get $device vdsat] $where]
            dict set cells $cell $name [dict merge $size [dict create current $current role [dict get $device role]]]
        }
    }
    return $cells
}

# The whole finger count that a ratio asks for, or an error that says why.
proc ::scuvi::converter::whole_fingers {ratio where why} {
    if {abs($ratio - round($ratio)) > 1e-6} {
        ::scuvi::size::refuse "size: loop $where: $why asks for [format %.3g $ratio] fingers, not a whole number"
    }
    return [expr {round($ratio)}]
}

# The devices of the P cell's loop, the sensing inputs and the bias lines, from the units of
# the loop section. A device with `copy NAME` takes the fingers of NAME over the copy scale,
# one with `line NET` those of the diode of bias_lines that sets NET, and one with `from NAME`
# those of NAME of its own cell, each scaled by the two currents, so given counts come first,
# then lines, then copies, then devices scaled from another (lsort keeps the order of equal
# ranks). Each carries its current at the nominal code, its role and, from the tables
# at the sizing corner, its gm/ID and VDSAT.
proc ::scuvi::converter::loop_cells {tables inputs quantities n_cell} {
    set units [dict get $inputs loop]
    set order {}
    dict for {cell devices} $units {
        dict for {name unit} $devices {
            set rank [expr {[dict exists $unit from] ? 3 : [dict exists $unit copy] ? 2 : [dict exists $unit line] ? 1 : 0}]
            lappend order [list $rank $cell $name]
        }
    }
    set found [dict create]
    set roles {
        M1  {{pgate diode, as M4 of vi_cell_n} ic_n}
        M2  {{pgate level shift} ic_n}
        M10 {{cgr diode, gate line of the common gate M13 of vi_cell_n} loop_n}
    }
    dict for {name line} $::scuvi::cells::line_diode {
        lassign [dict get $roles $line] role current
        dict set found bias_lines $line [dict merge [dict get $n_cell $name] \
            [dict create current [dict get $quantities $current] role $role]]
    }
    set gates [::scuvi::cells::devices bias_lines]
    foreach entry [lsort -integer -index 0 $order] {
        lassign $entry -> cell name
        set unit [dict get $units $cell $name]
        set where "$cell $name"
        foreach key {role model w l} {
            if {![dict exists $unit $key]} {
                error "size: loop $where lacks $key"
            }
        }
        set current {}
        if {[dict exists $unit current]} {
            set current [current [dict get $unit current] $quantities $where]
        }
        if {[dict exists $unit fingers]} {
            set fingers [dict get $unit fingers]
        } elseif {[dict exists $unit copy]} {
            set copy [dict get $units $cell [dict get $unit copy]]
            set fingers [whole_fingers [expr {double([dict get $copy fingers]) / [dict get $quantities copy]}] $where \
                "the copy [dict get $unit copy] of [dict get $copy fingers] fingers at a copy scale of [dict get $quantities copy]"]
        } elseif {[dict exists $unit line]} {
            set net [dict get $unit line]
            set diode {}
            dict for {other terminals} $gates {
                if {[lindex $terminals 1] eq $net && [dict get $units bias_lines $other model] eq [dict get $unit model]} {
                    set diode $other
                }
            }
            if {$diode eq ""} {
                error "size: loop $where: bias_lines has no [dict get $unit model] diode on $net"
            }
            set fingers [scaled_fingers $where $unit $current [dict get $found bias_lines $diode] "the $net diode"]
        } elseif {[dict exists $unit from]} {
            set other [dict get $unit from]
            if {![dict exists $found $cell $other current]} {
                error "size: loop $where: $cell has no device $other with a current to scale from"
            }
            if {$current eq ""} {
                error "size: loop $where scales from $other but gives no current"
            }
            set fingers [scaled_fingers $where $unit $current [dict get $found $cell $other] $other]
        } else {
            error "size: loop $where gives no fingers, copy, line or from"
        }
        # a unit that no finger count takes is a fault of the inputs, a count past the bins an outcome of the scales
        set fault [::scuvi::sizes::check_device [dict create model [dict get $unit model] w [dict get $unit w] l [dict get $unit l] fingers 1]]
        if {$fault ne ""} {
            error "size: loop $where $fault"
        }
        set size [dict create model [dict get $unit model] w [dict get $unit w] l [dict get $unit l] fingers $fingers]
        set fault [::scuvi::sizes::check_device $size]
        if {$fault ne ""} {
            ::scuvi::size::refuse "size: loop $where $fault"
        }
        set entry [dict merge $size [dict create role [dict get $unit role]]]
        if {$current ne ""} {
            set density [expr {$current / [::scuvi::sizes::width $size]}]
            try {
                set point [::scuvi::tables::lookup [dict get $tables [dict get $unit model]] [dict get $unit l] 0.3 0 density $density]
            } trap {SCUVI RANGE} {message} {
                ::scuvi::size::refuse "size: loop $where: $message"
            }
            set entry [dict merge $entry [dict create current $current gm_id [dict get $point gm_id] vdsat [dict get $point vdsat]]]
        }
        dict set found $cell $name $entry
    }
    return $found
}

# The whole finger count at which a device of the reference's unit carries current, the
# reference carrying its own current on its fingers.
proc ::scuvi::converter::scaled_fingers {where unit current reference label} {
    ::scuvi::size::same_unit "loop $where" $unit $reference $label
    return [whole_fingers [expr {[dict get $reference fingers] * $current / [dict get $reference current]}] $where \
        "[format %.3g [expr {$current * 1e6}]] uA from $label of [dict get $reference fingers] fingers at [format %.3g [expr {[dict get $reference current] * 1e6}]] uA"]
}

# The P cell's output current at the peak of the THD bench's 0.4 Vpp at vcm = 0.3 V, where the
# N cell is off, against the floor that the N-side input of a selector sets there: the copy M4
# and the hand-over copies M7 of both N-side inputs, whose shunts then carry only their sensing
# bias. The trough is IC_P (1 - 0.1 V / Vdc_P)^2, with Vdc_P = 2 / (gm/ID) of the P triple from
# the tables at that vcm with its node at 0.15 V. Returns corner -> {margin trough floor}, the
# margin being the P-side input over the floor less one, currents in A.
proc ::scuvi::converter::trough_margins {corner_tables inputs p_triple loop quantities} {
    variable trough_vcm
    variable trough_peak
    set vdd [dict get $inputs target vdd]
    foreach {cell names} {current_sense_n {M1 M4 M7} current_sense_p {M1 M4}} {
        foreach name $names {
            if {![dict exists $loop $cell $name fingers]} {
                error "size: hand-over floor: the sizes give no $cell $name"
            }
        }
    }
    set n [dict get $loop current_sense_n]
    set p [dict get $loop current_sense_p]
    set floor [expr {[dict get $quantities sense_n] * ([dict get $n M4 fingers] + 2.0 * [dict get $n M7 fingers]) \
        / [dict get $n M1 fingers]}]
    set p_ratio [expr {double([dict get $p M4 fingers]) / [dict get $p M1 fingers]}]
    set ic_p [dict get $quantities ic_p]
    set found [dict create]
    dict for {name tables} $corner_tables {
        set table [dict get $tables [dict get $p_triple model]]
        set point [::scuvi::size::p_triple_point $table [::scuvi::sizes::width $p_triple] [dict get $p_triple l] \
            $ic_p [expr {$vdd - $trough_vcm}] [expr {$vdd - $::scuvi::headroom::sense_p}]]
        set vdc [expr {2.0 / [dict get $point gm_id]}]
        set swing [expr {max(0.0, 1.0 - $trough_peak / $vdc)}]
        set trough [expr {$ic_p * $swing * $swing}]
        set margin [expr {$p_ratio * ($trough + [dict get $quantities sense_p]) / $floor - 1.0}]
        dict set found $name [list $margin $trough $floor]
    }
    return $found
}

# The corner of least margin of trough_margins, as {margin corner trough floor}.
proc ::scuvi::converter::least_trough {margins} {
    set least {}
    dict for {name values} $margins {
        lassign $values margin trough floor
        if {![::scuvi::sizes::finite $margin]} {
            error "size: hand-over floor: the margin at $name is $margin, not a number"
        }
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $name $trough $floor]
        }
    }
    if {$least eq ""} {
        error "size: hand-over floor: no corner to judge"
    }
    return $least
}

# Empty when the least margin reaches the one asked for, else the words of the refusal.
proc ::scuvi::converter::trough_short {least needed} {
    lassign $least margin corner trough floor
    if {$margin >= $needed} {
        return ""
    }
    return [format "hand-over floor: the P cell's trough at the THD peak gives its selector input %.1f %% over the floor of %.3g uA at %s, short of %.0f %%" \
        [expr {100 * $margin}] [expr {$floor * 1e6}] $corner [expr {100 * $needed}]]
}

# The least finger count from 1 to the bound for which the command, given the count last,
# is true, by bisection, given that it is true for every count above one for which it is.
# Empty when it is true for none.
proc ::scuvi::converter::least_fingers {command} {
    set high $::scuvi::sizes::finger_limit
    if {![{*}$command $high]} {
        return {}
    }
    set low 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# The least tuning ratio of the N cell over the given corners, as {ratio corner}. A corner
# where the tail carries nothing, the cell is off or a point falls outside the tables counts
# as a ratio of 0.
proc ::scuvi::converter::worst_tuning {corner_tables names cell ic_low ic_high vout vdd} {
    variable tuning_vcm
    set worst {}
    foreach name $names {
        try {
            set ratio [dict get [::scuvi::tuning::ratio [dict get $corner_tables $name] $cell $ic_low $ic_high \
                $tuning_vcm $vout $vdd] ratio]
        } trap SCUVI {} {
            set ratio 0.0
        }
        if {$worst eq "" || $ratio < [lindex $worst 0]} {
            set worst [list $ratio $name]
        }
    }
    return $worst
}

# True when the N cell with M7 at this length and finger count meets the tuning ratio with
# its margin at the given corners, and holds the N input bound at the top of the range there.
proc ::scuvi::converter::tail_tunes {corner_tables names cell model l ic_low ic_high vout vdd wanted fingers} {
    variable n_bound
    dict set cell M7 [dict create model $model w [::scuvi::tables::unit_width $model] l $l fingers $fingers]
    foreach name $names {
        set tables [dict get $corner_tables $name]
        try {
            set least [::scuvi::headroom::n_tail_least $tables $cell $ic_high $vdd]
            set bound [::scuvi::headroom::n_input_bound $tables $cell $least $ic_high $vdd]
        } trap SCUVI {} {
            return 0
        }
        if {$bound > $n_bound} {
            return 0
        }
    }
    return [expr {[lindex [worst_tuning $corner_tables $names $cell $ic_low $ic_high $vout $vdd] 0] >= $wanted}]
}

# The margin of the P input bound at one corner over the bound, as the headroom table works it.
proc ::scuvi::converter::p_input_margin {tables triple tail ic_p vdd} {
    variable p_bound
    set least [::scuvi::headroom::p_tail_least $tables $tail $ic_p $vdd]
    return [expr {[::scuvi::headroom::p_input_bound $tables $triple $least $ic_p $vdd] - $p_bound}]
}

# The least P input margin over every corner at both ends of the range, as {margin corner}.
proc ::scuvi::converter::p_input_worst {corner_tables triple tail currents vdd} {
    set worst {}
    dict for {name tables} $corner_tables {
        foreach ic_p $currents {
            set margin [p_input_margin $tables $triple $tail $ic_p $vdd]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $name]
            }
        }
    }
    return $worst
}

# True when a P tail of this length and finger count holds the P input bound at every corner
# at both ends of the range, and leaves itself room at mid-supply at the nominal code.
proc ::scuvi::converter::p_tail_holds {corner_tables triple model l currents vdd fingers} {
    set tail [dict create model $model w [::scuvi::tables::unit_width $model] l $l fingers $fingers]
    if {[lindex [p_input_worst $corner_tables $triple $tail $currents $vdd] 0] < 0} {
        return 0
    }
    return [expr {[lindex [p_middle_worst $corner_tables $triple $tail [lindex $currents 0] $vdd] 0] >= 0}]
}

# The margin of the P cell at mid-supply at one corner: its common source less the least
# VSD of its tail at the largest gate drive, both from vdd. -Inf when the cell is off there.
proc ::scuvi::converter::p_middle_margin {tables triple tail ic_p vdd} {
    set found [::scuvi::headroom::p_middle $tables $triple $ic_p $vdd]
    set least [::scuvi::headroom::p_tail_least $tables $tail $ic_p $vdd]
    if {![dict exists $found vs] || $least eq ""} {
        return -Inf
    }
    return [expr {[dict get $found vs] - $least}]
}

proc ::scuvi::converter::p_middle_worst {corner_tables triple tail ic_p vdd} {
    set worst {}
    dict for {name tables} $corner_tables {
        set margin [p_middle_margin $tables $triple $tail $ic_p $vdd]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $name]
        }
    }
    return $worst
}

# The least P tail that holds the P input bound at every corner at both ends of the range.
proc ::scuvi::converter::p_tail {corner_tables choice triple currents vdd} {
    set model [dict get $choice model]
    set unit [::scuvi::tables::unit_width $model]
    set best {}
    foreach l [dict get $choice lengths] {
        set fingers [least_fingers [list ::scuvi::converter::p_tail_holds $corner_tables $triple $model $l $currents $vdd]]
        if {$fingers eq ""} continue
        set area [expr {$fingers * $unit * $l}]
        if {$best eq "" || $area < [dict get $best area] - 1e-9} {
            set best [dict create model $model w $unit l $l fingers $fingers area $area]
        }
    }
    if {$best eq ""} {
        set widest [dict create model $model w $unit l [lindex [dict get $choice lengths] 0] fingers $::scuvi::sizes::finger_limit]
        lassign [p_input_worst $corner_tables $triple $widest $currents $vdd] margin corner
        lassign [p_middle_worst $corner_tables $triple $widest [lindex $currents 0] $vdd] middle middle_corner
        if {$margin >= 0} {
            ::scuvi::size::refuse "size: headroom: no $model tail of up to $::scuvi::sizes::finger_limit fingers leaves the P cell's tail room at mid-supply; with the widest it is [expr {$middle == -Inf ? "off" : "[format %.0f [expr {-1000 * $middle}]] mV short"}] at $middle_corner"
        }
        ::scuvi::size::refuse "size: headroom: no $model tail of up to $::scuvi::sizes::finger_limit fingers holds the P input bound of $::scuvi::converter::p_bound V; with the widest it misses by [format %.0f [expr {-1000 * $margin}]] mV at $corner"
    }
    return [dict filter $best key model w l fingers]
}

# The P cell at one code: the triple whose gm at IC_P, at the P path's common mode with its
# body as the topology puts it, matches the N path's gm_path within the paths' tolerance,
# and the least tail that holds the P input bound. Both paths take copies of the same scale,
# so equal cell gm gives equal path gm. The triple is the least area within that tolerance
# that meets the Pelgrom floor and keeps the cell on with its tail's room at mid-supply at
# every corner. A long triple has a higher threshold, so where the floor and the room at
# mid-supply conflict the room wins, because the offset row is a stretch row, and the triple
# is the largest that keeps it; the pair's offset is then printed over its share.
proc ::scuvi::converter::p_cell {corner_tables inputs code gm_path area_least} {
    set target [dict get $inputs target]
    set vdd [dict get $target vdd]
    lassign [range $target] i0 top
    set ratio [dict get $target ic_p_ratio]
    set ic_p [expr {$code * $i0 * $ratio}]
    set choices [dict get $inputs vi_cell_p]
    set tables [dict get $corner_tables [dict get $target corner]]
    set paths [dict get $inputs paths]
    set tolerance [dict get $paths tolerance]
    set gm_cell $gm_path

    set choice [dict get $choices triple]
    set triple_target [dict create gm $gm_path ic_n $ic_p body [::scuvi::size::p_body] \
        common_mode [expr {$vdd - [dict get $paths p_common_mode]}] output [dict get $inputs bias_point output]]
    # tried over the floor from the least area up, then under it from the largest down
    set above {}
    set below {}
    foreach candidate [::scuvi::size::triple_candidates [dict get $tables [dict get $choice model]] $choice $triple_target] {
        if {[dict get $candidate miss] > $tolerance} continue
        set entry [list [dict get $candidate area] $candidate]
        if {[dict get $candidate area] >= $area_least - 1e-9} {
            lappend above $entry
        } else {
            lappend below $entry
        }
    }
    set order [concat [lsort -real -index 0 $above] [lsort -real -decreasing -index 0 $below]]
    set currents [list $ic_p [expr {$top * $ratio}]]
    set tried {}
    foreach entry $order {
        set candidate [lindex $entry 1]
        set size [dict filter $candidate key model w l fingers]
        try {
            set tail [p_tail $corner_tables [dict get $choices tail] $size $currents $vdd]
        } trap SCUVI {message} {
            lappend tried [list -Inf $message]
            continue
        }
        lassign [p_middle_worst $corner_tables $size $tail $ic_p $vdd] middle corner
        if {$middle < 0} {
            lappend tried [list $middle "the P cell at L = [dict get $size l] um and [dict get $size fingers] fingers leaves its tail [expr {$middle == -Inf ? "no room" : "[format %.0f [expr {-1000 * $middle}]] mV short"}] at mid-supply at $corner"]
            continue
        }
        lassign [p_input_worst $corner_tables $size $tail $currents $vdd] margin bound_corner
        set cell [dict create M1 $size M2 $size M3 $size M7 $tail]
        return [dict create cell $cell gm [dict get $candidate gm] ic_p $ic_p p_margin $margin p_corner $bound_corner \
            middle $middle middle_corner $corner area_met [expr {[dict get $candidate area] >= $area_least - 1e-9}]]
    }
    if {[llength $order] == 0} {
        ::scuvi::size::refuse "size: no length and finger count of the [dict get $choice model] triple gives the N path's gm = [format %.4g [expr {$gm_cell * 1e6}]] uS within [format %g [expr {$tolerance * 100}]] % at IC_P = [format %.4g [expr {$ic_p * 1e6}]] uA and vcm = [dict get $paths p_common_mode] V"
    }
    set nearest [lindex [lsort -real -decreasing -index 0 $tried] 0]
    ::scuvi::size::refuse "size: headroom: no P triple within the gm tolerance keeps the P cell's tail room at mid-supply; nearest: [lindex $nearest 1]"
}

# The start of the N cell at one code: the triple for the cell's gm with its gate area at
# least area_least, the mirror as given, and M12 for the drain of M4 on a first tail.
proc ::scuvi::converter::n_start {corner_tables inputs code gm_cell area_least} {
    set target [dict get $inputs target]
    set bias [dict get $inputs bias_point]
    set vdd [dict get $target vdd]
    lassign [range $target] i0 top
    set ic [expr {$code * $i0}]
    set choices [dict get $inputs vi_cell_n]
    set tables [dict get $corner_tables [dict get $target corner]]
    set vout [dict get $bias output]

    # triple
    set choice [dict merge [dict get $choices triple] [dict create \
        gm_tolerance [dict get $choices gm_tolerance] area_least $area_least]]
    set triple_target [dict create gm $gm_cell ic_n $ic \
        common_mode [dict get $inputs paths n_common_mode] output $vout]
    set triple [::scuvi::size::size_triple [dict get $tables [dict get $choice model]] $choice $triple_target]
    set cell [dict get $inputs fixed vi_cell_n]
    foreach name {M1 M2 M3} {
        dict set cell $name [dict filter $triple key model w l fingers]
    }

    # mirror, M5 carrying IC_N and the loop current
    set mirror [dict get $choices mirror]
    set mirror [dict create model [dict get $mirror model] w [::scuvi::tables::unit_width [dict get $mirror model]] \
        l [dict get $mirror l] fingers [dict get $mirror fingers]]
    set share [dict get $choices loop_share]
    dict set cell M4 $mirror
    dict set cell M5 [dict merge $mirror [dict create fingers [whole_fingers \
        [expr {[dict get $mirror fingers] * (1 + $share)}] "vi_cell_n M5" \
        "IC_N and a loop share of $share from a mirror of [dict get $mirror fingers] fingers"]]]

    # gate line diode of M13, and the sink M14 as a copy of the nl diode at the loop current
    dict set cell M18 [dict get $choices gate_diode]
    n_sink $inputs $cell $ic

    # M12 on a first tail of the fixed size
    set tail_choice [dict get $choices tail]
    set model [dict get $tail_choice model]
    set unit [::scuvi::tables::unit_width $model]
    dict set cell M7 [dict create model $model w $unit l [lindex [dict get $tail_choice lengths] 0] fingers 8]
    set shift [n_shift $tables $choices $cell $ic $top $vdd]
    dict set cell M12 [dict get $shift size]
    return [dict create cell $cell triple $triple ic $ic]
}

# The N cell at one code: the start above, then the least tail that gives the tuning ratio
# with its margin at every corner, then M12 again on the tail chosen.
proc ::scuvi::converter::n_cell {corner_tables inputs code gm_cell area_least} {
    variable n_bound
    variable screening
    variable tuning_ratio
    set target [dict get $inputs target]
    set vdd [dict get $target vdd]
    lassign [range $target] i0 top
    set choices [dict get $inputs vi_cell_n]
    set tables [dict get $corner_tables [dict get $target corner]]
    set vout [dict get $inputs bias_point output]
    set start [n_start $corner_tables $inputs $code $gm_cell $area_least]
    set cell [dict get $start cell]
    set triple [dict get $start triple]
    set ic [dict get $start ic]
    set tail_choice [dict get $choices tail]
    set model [dict get $tail_choice model]
    set unit [::scuvi::tables::unit_width $model]

    set wanted [expr {$tuning_ratio * [dict get $choices tuning_margin]}]
    set names [dict keys $corner_tables]
    set rest [lmap name $names {expr {$name in $screening ? [continue] : $name}}]
    set best {}
    foreach l [dict get $tail_choice lengths] {
        set fingers [least_fingers [list ::scuvi::converter::tail_tunes $corner_tables $screening $cell \
            $model $l $i0 $top $vout $vdd $wanted]]
        if {$fingers eq ""} continue
        while {$fingers <= $::scuvi::sizes::finger_limit
                && ![tail_tunes $corner_tables $rest $cell $model $l $i0 $top $vout $vdd $wanted $fingers]} {
            incr fingers
        }
        if {$fingers > $::scuvi::sizes::finger_limit} continue
        set area [expr {$fingers * $unit * $l}]
        if {$best eq "" || $area < [dict get $best area] - 1e-9} {
            set best [dict create model $model w $unit l $l fingers $fingers area $area]
        }
    }
    if {$best eq ""} {
        dict set cell M7 [dict create model $model w $unit l [lindex [dict get $tail_choice lengths] 0] \
            fingers $::scuvi::sizes::finger_limit]
        lassign [worst_tuning $corner_tables $names $cell $i0 $top $vout $vdd] ratio corner
        ::scuvi::size::refuse "size: gm_tuning: no $model tail of up to $::scuvi::sizes::finger_limit fingers gives the N cell a tuning ratio of [format %.3g $wanted] and holds the N input bound of $n_bound V at the top of the range; with the widest the ratio reaches [format %.3f $ratio] at $corner"
    }
    dict set cell M7 [dict filter $best key model w l fingers]
    set shift [n_shift $tables $choices $cell $ic $top $vdd]
    dict set cell M12 [dict get $shift size]
    lassign [worst_tuning $corner_tables $names $cell $i0 $top $vout $vdd] ratio corner
    if {$ratio < $wanted} {
        ::scuvi::size::refuse "size: gm_tuning: with M12 sized on the tail chosen, the N cell's tuning ratio falls to [format %.3f $ratio] at $corner, under [format %.3g $wanted]"
    }
    ::scuvi::size::check_cell vi_cell_n $cell
    set held [::scuvi::size::held_drain $tables $cell $ic $vdd]
    return [dict create cell $cell gm [dict get $triple gm] vs [dict get $triple point vs] \
        d3 [dict get $held d3] vsd5 [expr {$vdd - [dict get $held d3]}] vsd4 [dict get $shift vsd4] \
        vsg4 [dict get $shift vsg4] vsg12 [dict get $shift vsg12] tuning $ratio tuning_corner $corner ic $ic]
}

# The sink M14 must copy the nl diode of bias_lines at the loop current, so that M3 keeps
# IC_N of what M5 delivers.
proc ::scuvi::converter::n_sink {inputs cell ic} {
    set diode [dict get $inputs loop bias_lines M9]
    set sink [dict get $cell M14]
    ::scuvi::size::same_unit "vi_cell_n M14" $sink $diode "the nl diode M9 of bias_lines"
    set sense [expr {[dict get $inputs scale sense_share] * $ic}]
    set carried [expr {$sense * [dict get $sink fingers] / [dict get $diode fingers]}]
    set wanted [expr {[dict get $inputs vi_cell_n loop_share] * $ic}]
    if {abs($carried - $wanted) > 1e-6 * $wanted} {
        ::scuvi::size::refuse "size: vi_cell_n M14 of [dict get $sink fingers] fingers copies [format %.3g [expr {$carried * 1e6}]] uA from the nl diode, not the loop current of [format %.3g [expr {$wanted * 1e6}]] uA"
    }
}

proc ::scuvi::converter::n_shift {tables choices cell ic top vdd} {
    set points {}
    foreach current [list $ic $top] {
        set held [::scuvi::size::held_drain $tables $cell $current $vdd]
        lappend points [list $current [expr {$vdd - [dict get $held d3]}]]
    }
    return [::scuvi::size::size_shift $tables [dict get $choices shift] [dict get $cell M4] $points]
}

# The tables of every corner, as corner name -> flavour -> table, in the order of the corners.
proc ::scuvi::converter::corner_tables {folder corners} {
    set found [dict create]
    foreach corner $corners {
        dict set found [dict get $corner name] [::scuvi::size::corner_tables $folder $corner]
    }
    return $found
}

# The copy pairs whose relative error refers to the input, as {cell name model w l fingers
# gm_id}, each taken at the smaller device of the pair. Without a list, every copy pair.
proc ::scuvi::converter::copy_pairs {plan {copies {}}} {
    if {$copies eq ""} {
        set copies $::scuvi::converter::copies
    }
    set found {}
    foreach {cell names} $copies {
        set smaller {}
        foreach name $names {
            if {![dict exists $plan $cell $name]} {
                error "converter: the plan has no $name in $cell for the copy pair [join $names /]"
            }
            set size [dict get $plan $cell $name]
            foreach key {w l fingers} {
                if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]
                        || [dict get $size $key] <= 0} {
                    error "converter: $name of $cell has no positive $key for the copy pair [join $names /]: $size"
                }
            }
            set area [expr {[::scuvi::sizes::width $size] * [dict get $size l]}]
            if {$smaller eq "" || $area < [lindex $smaller 0]} {
                set smaller [list $area $size]
            }
        }
        lappend found [dict merge [lindex $smaller 1] [dict create cell $cell name [join $names /]]]
    }
    return $found
}

# The 3 sigma input offset of each side, N and P, from its pair and every copy pair, as
# {worst side bound_n bound_p pair_n pair_p copies}. A relative copy error delta refers to the input as delta
# times the full-scale IC_P over the target gm, whatever the gain.
proc ::scuvi::converter::offset_bound {inputs n_triple n_gm_id p_triple p_gm_id copies} {
    set target [dict get $inputs target]
    set full_p [expr {[full_scale $target] * [dict get $target ic_p_ratio]}]
    set gm [dict get $target gm]
    set copy_sum 0.0
    foreach copy $copies {
        set delta [::scuvi::offset::copy_sigma [dict get $copy model] [dict get $copy w] [dict get $copy l] \
            [dict get $copy fingers] [dict get $copy gm_id]]
        set copy_sum [expr {$copy_sum + ($delta * $full_p / $gm) ** 2}]
    }
    set bounds {}
    set pairs {}
    foreach {triple gm_id} [list $n_triple $n_gm_id $p_triple $p_gm_id] {
        set pair [::scuvi::offset::pair_sigma [dict get $triple model] [dict get $triple w] \
            [dict get $triple l] [dict get $triple fingers] $gm_id]
        lappend bounds [expr {3 * sqrt($pair ** 2 + $copy_sum)}]
        lappend pairs [expr {3 * $pair}]
    }
    lassign $bounds n p
    return [list [expr {max($n, $p)}] [expr {$n >= $p ? "N" : "P"}] $n $p {*}$pairs [expr {3 * sqrt($copy_sum)}]]
}

# A device of the sizes as an entry of lib/offset.tcl's bound.
proc ::scuvi::converter::offset_entry {name size gm_id} {
    return [dict create name $name flavour [dict get $size model] w [dict get $size w] l [dict get $size l] \
        fingers [dict get $size fingers] gm_id $gm_id]
}

# The sigma in V of the input offset between the two cells where a selector compares them:
# both input pairs and the N-side and P-side copies into node X, as {sigma pair_n pair_p copies}.
proc ::scuvi::converter::between_cells {inputs n_triple n_gm_id p_triple p_gm_id plan} {
    variable selection_copies
    set target [dict get $inputs target]
    set ic_p [expr {[full_scale $target] * [dict get $target ic_p_ratio]}]
    set gm [dict get $target gm]
    set pairs [list [offset_entry pair_n $n_triple $n_gm_id] [offset_entry pair_p $p_triple $p_gm_id]]
    set copies [lmap copy [copy_pairs $plan $selection_copies] {
        offset_entry "[dict get $copy cell] [dict get $copy name]" $copy [dict get $copy gm_id]
    }]
    set terms [::scuvi::offset::terms $pairs {} $ic_p $gm]
    return [list [expr {[::scuvi::offset::bound $pairs $copies $ic_p $gm] / 3.0}] \
        [dict get $terms pair_n] [dict get $terms pair_p] [expr {[::scuvi::offset::bound {} $copies $ic_p $gm] / 3.0}]]
}

# The gate area plus the placer's routing estimate of every cell of a sizes dict.
proc ::scuvi::converter::area {sizes} {
    set total 0.0
    set cells [dict create]
    dict for {cell devices} $sizes {
        set predicted [::scuvi::area::predict $sizes $cell]
        dict set cells $cell $predicted
        set total [expr {$total + $predicted}]
    }
    return [dict create total $total cells $cells]
}

# The sizes dict of the whole converter from the two cells, the loop cells and the plan. The
# gate line diode of the N cell's model stands in bias_lines, where loop_cells put it.
proc ::scuvi::converter::sizes_of {n p loop plan} {
    set sizes [dict create vi_cell_n [dict remove $n {*}[dict keys $::scuvi::cells::line_diode]] vi_cell_p $p]
    foreach part [list $loop $plan] {
        dict for {cell devices} $part {
            dict for {name size} $devices {
                dict set sizes $cell $name [dict filter $size key model w l fingers]
            }
        }
    }
    return $sizes
}

# The budget of one design: the N cell counted from the tables at every corner, its spread
# standing for that of the other paths, and the expressions' paths at the nominal code.
proc ::scuvi::converter::budget_of {corner_tables corners inputs n_cell ic quantities cards limit} {
    set target [dict get $inputs target]
    set bias [dict get $inputs bias_point]
    set totals [dict create]
    set typical {}
    dict for {name tables} $corner_tables {
        set count [::scuvi::budget::n_cell_paths $tables $n_cell $ic [dict get $bias common_mode] \
            [dict get $bias output] [dict get $target vdd]]
        dict set totals $name [dict get $count total]
        if {$name eq [dict get $target corner]} {
            set typical $count
        }
    }
    set spread [::scuvi::budget::spread $totals [dict get $target corner]]
    set paths {}
    foreach {name words counted} $::scuvi::budget::n_cell {
        lappend paths [list vi_cell_n $name [dict get $typical paths $name] $words]
    }
    set paths [concat $paths [dict get $inputs budget]]
    return [::scuvi::budget::count $paths $quantities $corners $spread $cards $limit]
}

# The converter of least area over the codes, copy scales and gate-line scales that meet the
# supply limit in every case and the offset bound. A code whose start already misses the
# budget at its cheapest scales is not searched further. With no design left, the error
# names the constraint and the case or corner that came nearest.
proc ::scuvi::converter::size {folder corners inputs limits} {
    set target [dict get $inputs target]
    set scale [dict get $inputs scale]
    set vdd [dict get $target vdd]
    lassign [range $target] i0 top
    set full [full_scale $target]
    ::scuvi::size::corner_named $corners [dict get $target corner]
    set corner_tables [corner_tables $folder $corners]
    set tables [dict get $corner_tables [dict get $target corner]]
    set limit [::scuvi::budget::limit $limits]
    set offset_limit [::scuvi::budget::limit $limits offset mV 1e3]
    set cards [dict create nom [::scuvi::resistor::card nom] low [::scuvi::resistor::card low]]

    # pair areas from the Pelgrom bound
    set gm_id_n [expr {2.0 / [dict get $target vdc_n]}]
    set gm_id_p [expr {$gm_id_n / [dict get $target ic_p_ratio]}]
    set pair_sigma [expr {[dict get $inputs offset pair] / 3.0}]
    set area_n [::scuvi::offset::least_area [dict get $inputs vi_cell_n triple model] $gm_id_n $pair_sigma]
    set area_p [::scuvi::offset::least_area [dict get $inputs vi_cell_p triple model] $gm_id_p $pair_sigma]

    set best {}
    set nearest {}
    set outcomes {}
    set tried 0
    foreach code [codes $target] {
        set gm_cell [expr {[dict get $target gm] * $code * $i0 / $full}]
        set ic [expr {$code * $i0}]
        try {
            set start [n_start $corner_tables $inputs $code $gm_cell $area_n]
        } trap SCUVI {message} {
            refuse $code - - -Inf "code $code at vdd = $vdd V: $message"
            continue
        }

        # cheapest budget of the start
        set cheapest [quantities $inputs $code [lindex [lsort -real [dict get $scale copies]] 0] \
            [lindex [lsort -real [dict get $scale lines]] 0] $gm_cell]
        try {
            set count [budget_of $corner_tables $corners $inputs [dict get $start cell] $ic $cheapest $cards $limit]
        } trap SCUVI {message} {
            refuse $code - - -Inf "headroom: code $code at vdd = $vdd V: $message"
            continue
        }
        set case [dict get $count binding]
        if {[dict get $case margin] < 0} {
            refuse $code - - [expr {[dict get $case margin] / $limit}] \
                [format "supply current: code %d draws %.2f uA at its cheapest scales, past %g uA, in %s" \
                    $code [expr {[dict get $case total] * 1e6}] [expr {$limit * 1e6}] [dict get $case about]]
            continue
        }

        try {
            set p [p_cell $corner_tables $inputs $code [dict get $start triple gm] $area_p]
        } trap SCUVI {message} {
            refuse $code - - -Inf "code $code: $message"
            continue
        }
        try {
            set n [n_cell $corner_tables $inputs $code $gm_cell $area_n]
        } trap SCUVI {message} {
            refuse $code - - -Inf "code $code: $message"
            continue
        }
        set n_triple [dict get $n cell M1]
        set p_triple [dict get $p cell M1]
        foreach copy [dict get $scale copies] {
            foreach line [dict get $scale lines] {
                incr tried
                set nominal [quantities $inputs $code $copy $line $gm_cell]
                set high [quantities $inputs $code $copy $line $gm_cell $top]
                try {
                    set plan [size_plan $tables $inputs $nominal $high]
                } trap SCUVI {message} {
                    refuse $code $copy $line -Inf "code $code, copy $copy, line $line: $message"
                    continue
                }
                try {
                    set loop [loop_cells $tables $inputs $nominal [dict get $n cell]]
                } trap SCUVI {message} {
                    refuse $code $copy $line -Inf "code $code, copy $copy, line $line: $message"
                    continue
                }
                try {
                    set trough [least_trough [trough_margins $corner_tables $inputs [dict get $p cell M1] $loop $nominal]]
                } trap SCUVI {message} {
                    refuse $code $copy $line -Inf "code $code, copy $copy, line $line: hand-over floor: $message"
                    continue
                }
                set short [trough_short $trough [dict get $scale trough_margin]]
                if {$short ne ""} {
                    refuse $code $copy $line [expr {[lindex $trough 0] - [dict get $scale trough_margin]}] \
                        "$short (code $code, copy $copy, line $line)"
                    continue
                }
                if {[dict get $nominal gain] > [dict get $scale gain_limit]} {
                    refuse $code $copy $line [expr {1 - [dict get $nominal gain] / [dict get $scale gain_limit]}] \
                        [format "output gain: the output stage would multiply by %.3g, more than %g (code %d, copy %g)" \
                            [dict get $nominal gain] [dict get $scale gain_limit] $code $copy]
                    continue
                }
                try {
                    set count [budget_of $corner_tables $corners $inputs [dict get $n cell] $ic $nominal $cards $limit]
                } trap SCUVI {message} {
                    refuse $code $copy $line -Inf "headroom: code $code at vdd = $vdd V: $message"
                    continue
                }
                set case [dict get $count binding]
                if {[dict get $case margin] < 0} {
                    refuse $code $copy $line [expr {[dict get $case margin] / $limit}] \
                        [format "supply current: %.2f uA, past %g uA, in %s (code %d, copy %g, line %g)" \
                            [expr {[dict get $case total] * 1e6}] [expr {$limit * 1e6}] [dict get $case about] \
                            $code $copy $line]
                    continue
                }
                set offset [offset_bound $inputs $n_triple $gm_id_n $p_triple $gm_id_p [copy_pairs [dict merge $plan $loop]]]
                set sizes [sizes_of [dict get $n cell] [dict get $p cell] $loop $plan]
                set area [area $sizes]
                set over [expr {[lindex $offset 0] > $offset_limit ? ", over the stretch row's [format %g [expr {$offset_limit * 1e3}]] mV with the copies" : ""}]
                lappend outcomes [list $code $copy $line [dict get $area total] \
                    [format "meets every bound of the search, worst supply case %.2f uA; offset %.2f mV%s" \
                        [expr {[dict get $case total] * 1e6}] [expr {[lindex $offset 0] * 1e3}] $over]]
                # on equal areas the lower worst supply case wins
                set worse [expr {$best eq "" ? 0 : [dict get $best count binding total]}]
                if {$best eq "" || [dict get $area total] < [dict get $best area total] - 1e-6
                        || (abs([dict get $area total] - [dict get $best area total]) <= 1e-6
                            && [dict get $case total] < $worse)} {
                    set best [dict create code $code copy $copy line $line gm_cell $gm_cell ic_n $ic \
                        n $n p $p plan $plan loop $loop sizes $sizes count $count offset $offset area $area \
                        nominal $nominal high $high trough $trough]
                }
            }
        }
    }
    if {$best eq ""} {
        error "size: no sizing meets the specification; nearest: [lindex $nearest 1]"
    }
    dict set best between [between_cells $inputs [dict get $best n cell M1] $gm_id_n [dict get $best p cell M1] \
        $gm_id_p [dict merge [dict get $best plan] [dict get $best loop]]]

    # Every headroom row at the nominal code must hold, except the N cell's M3 drain window,
    # which the tail wide enough for the tuning ratio leaves short at vcm = 1.7 V. The tuning
    # ratio is a binding row and the window only a bound of the tool, so it is printed.
    set biased $inputs
    dict set biased target ic_n [dict get $best ic_n]
    dict set biased target ic_top $top
    set headroom [::scuvi::headroom::compute $folder $corners [dict get $best sizes] $biased]
    set printed {}
    foreach failure [::scuvi::headroom::failures $headroom] {
        lassign $failure case row corner margin
        if {$case eq "nominal" && $row ne "n_m3_drain"} {
            error [format "size: headroom: %s fails at the nominal code by %s mV at %s" $row \
                [::scuvi::headroom::millivolts [expr {-$margin}]] $corner]
        }
        lappend printed $failure
    }
    dict set best headroom $headroom
    dict set best headroom_failures $printed
    dict set best paths [::scuvi::flatness::predict $corner_tables [dict get $best sizes] [dict get $best nominal] \
        [dict get $inputs paths points] $vdd]
    dict set best tried $tried
    dict set best outcomes $outcomes
    dict set best area_least [dict create n $area_n p $area_p]
    dict set best offset_limit $offset_limit
    dict set best limit $limit
    return $best
}

# Records a design refused, in the caller's outcomes, and keeps in its nearest the refusal
# of larger relative margin.
proc ::scuvi::converter::refuse {code copy line margin words} {
    upvar 1 nearest nearest outcomes outcomes
    lappend outcomes [list $code $copy $line {} $words]
    if {$nearest eq "" || $margin > [lindex $nearest 0]} {
        set nearest [list $margin $words]
    }
}

# The THD of both cells at every corner on the chosen sizes, clean and with M3 doubled, in
# ngspice: the N cell at vcm = 1.5 V on its schematic netlist, the P triple at vcm = 0.3 V
# with ideal drain nodes and loop. Returns the results with the run count and times.
proc ::scuvi::converter::confirm {root sizes_path design folder} {
    package require scuvi::check
    package require scuvi::p_thd
    set sizes [::scuvi::sizes::read $sizes_path]
    set shown [::scuvi::netlist::relative $root $sizes_path]
    set start [clock milliseconds]
    set n [::scuvi::check::thd_runs $root $sizes $shown [file join $folder n_thd]]
    set middle [clock milliseconds]
    set p [::scuvi::p_thd::run $root $sizes [dict get $design nominal ic_p] [file join $folder p_thd]]
    set end [clock milliseconds]
    set runs [expr {[llength [dict keys $n]] * 2 + [llength [dict keys $p]] * 2}]
    return [dict create n $n p $p runs $runs n_seconds [expr {($middle - $start) / 1000.0}] \
        p_seconds [expr {($end - $middle) / 1000.0}]]
}

proc ::scuvi::converter::size_rows {cell devices {plan {}}} {
    set text ""
    dict for {name size} [lsort -stride 2 -dictionary $devices] {
        set role [expr {[dict exists $plan $name role] ? [dict get $plan $name role] : ""}]
        set current [expr {[dict exists $plan $name current] ? [format %.3g [expr {[dict get $plan $name current] * 1e6}]] : ""}]
        append text [format "| %s | %s | %s | %s | %s | %s | %s | %s |\n" $cell $name [dict get $size model] \
            [dict get $size w] [dict get $size l] [dict get $size fingers] $current $role]
    }
    return $text
}

# The report "Sizing of the converter".
proc ::scuvi::converter::report {design inputs corners confirm searched seconds command} {
    set target [dict get $inputs target]
    set nominal [dict get $design nominal]
    set n [dict get $design n]
    set p [dict get $design p]
    set count [dict get $design count]
    set offset [dict get $design offset]
    set area [dict get $design area]
    set microamperes {value {format %.3g [expr {$value * 1e6}]}}

    set text "Generated by lib/converter.tcl ($command).\n\n# Sizing of the converter\n\n"
    append text "The converter is sized for gm = [apply $microamperes [dict get $target gm]] uS at vdd = [dict get $target vdd] V "
    append text "with IC from [apply $microamperes [dict get $nominal i0]] to [apply $microamperes [dict get $design ic_top]] uA. "
    append text "The DAC's unit I0 is the low end of that range, and the nominal code [dict get $design code] gives IC_N = [apply $microamperes [dict get $design ic_n]] uA "
    append text "and IC_P = [apply $microamperes [dict get $nominal ic_p]] uA. One cell alone would give the target gm at IC_N = [apply $microamperes [full_scale $target]] uA "
    append text "(the N triple at Vdc = [dict get $target vdc_n] V), so the cells run at [format %.3g [expr {[dict get $design ic_n] / [full_scale $target]}]] of that scale, "
    append text "each with a gm of [apply $microamperes [dict get $design gm_cell]] uS, and the output stage restores the gain. "
    append text "The sensing copies and the selectors run at [dict get $design copy] of the cells' currents, the gate lines and the reference core at [dict get $design line], "
    append text "and the output stage multiplies the difference by [format %.3g [dict get $nominal gain]].\n\n"

    append text "## Choice\n\n"
    append text "Every nominal code up to the full scale was tried, and for each every copy scale of [join [dict get $inputs scale copies] {, }] "
    append text "and every gate-line scale of [join [dict get $inputs scale lines] {, }]. A design is kept when it meets the supply limit in every case, "
    append text "the Pelgrom bound on each input pair, the gm tuning ratio with the N tail's margin, the P input bound and the hand-over floor at every corner. "
    append text "The offset of the copy pairs is worked and printed, and does not decide, because the offset row is a stretch row. "
    append text "The specification's area row is not one of the bounds that the search checks. "
    append text "Of those kept, the one of least predicted area is chosen. [dict get $design tried] designs were worked in full.\n\n"
    append text "| Code | Copy | Line | Predicted area (um2) | Outcome |\n|---|---|---|---|---|\n"
    foreach outcome [dict get $design outcomes] {
        lassign $outcome code copy line predicted words
        set shown [expr {$predicted eq "" ? "" : [format %.0f $predicted]}]
        append text "| $code | $copy | $line | $shown | $words |\n"
    }
    append text "\nThe chosen design is code [dict get $design code], copy [dict get $design copy], line [dict get $design line]. "
    append text "A larger code raises every current with the scale. "
    append text "A smaller copy scale saves supply current but raises the output stage's gain, which is held to [dict get $inputs scale gain_limit].\n\n"

    append text "## Cells\n\n"
    append text "vi_cell_n, the gate line diode of its mirror and the triple and tail of vi_cell_p are sized from the tables. "
    append text "The P cell's loop, the sensing inputs and the bias lines take the unit devices of the loop section of design/spec.tcl, and each mirror the finger count that its current and the copy scale ask. "
    append text "The other cells are not drawn yet. Their devices are sized from the plan in design/spec.tcl as the least gate area that carries the larger of the device's currents at the nominal code and at the top of the range with its VDSAT within the plan's bound, at [dict get $target corner].\n\n"
    append text "| Cell | Device | Model | W (um) | L (um) | Fingers | Current (uA) | Role |\n|---|---|---|---|---|---|---|---|\n"
    append text [size_rows vi_cell_n [dict get $design sizes vi_cell_n]]
    foreach cell {vi_cell_p current_sense_n current_sense_p bias_lines} {
        append text [size_rows $cell [dict get $design sizes $cell] [dict get $design loop $cell]]
    }
    dict for {cell devices} [dict get $design plan] {
        append text [size_rows $cell [dict get $design sizes $cell] $devices]
    }
    append text "\nThe N triple gives [apply $microamperes [dict get $n gm]] uS at IC_N and vcm = [dict get $inputs paths n_common_mode] V from the tables, "
    append text "and the P triple [apply $microamperes [dict get $p gm]] uS at IC_P and vcm = [dict get $inputs paths p_common_mode] V with its well on [expr {[::scuvi::cells::p_well] eq "source" ? "its common source" : "vdd"}], "
    append text "within [format %g [expr {100 * [dict get $inputs paths tolerance]}]] % of the N triple, so that the two paths, which take copies of the same scale, give the same gm. "
    append text "Each triple's gate area is at least the Pelgrom bound's [format %.3g [dict get $design area_least n]] um2 (N) and [format %.3g [dict get $design area_least p]] um2 (P) per device. "
    append text "The N tail M7 is the least that gives a gm tuning ratio (gm at [apply $microamperes [dict get $nominal i0]] uA over gm at [apply $microamperes [dict get $design ic_top]] uA, vcm = 1.4 V, from the tables) of at least [format %.3g [expr {2.5 * [dict get $inputs vi_cell_n tuning_margin]}]] at every corner: "
    append text "the least is [format %.3f [dict get $n tuning]] at [dict get $n tuning_corner]. "
    append text "The P tail holds the P input bound with [format %.0f [expr {1000 * [dict get $p p_margin]}]] mV to spare at [dict get $p p_corner].\n\n"

    append text "## Headroom\n\n"
    append text "Every row of the headroom table (report \"Headroom of the converter\") was worked on these sizes at every corner. "
    set failures [dict get $design headroom_failures]
    if {[llength $failures] == 0} {
        append text "Every required row holds in both cases.\n\n"
    } else {
        append text "The rows below fail. The N cell's M3 drain window at the nominal code is not a bound of the search, because the tail that the gm tuning ratio, a binding row, asks for lowers the M3 drain at vcm = 1.7 V.\n\n"
        append text "| Case | Row | Corner | Margin (mV) |\n|---|---|---|---|\n"
        foreach failure $failures {
            lassign $failure case row corner margin
            append text "| $case | $row | $corner | [::scuvi::headroom::millivolts $margin] |\n"
        }
        append text "\n"
    }

    append text "## Supply current\n\n"
    append text "The N cell's paths are counted from the tables at every corner. Its spread over the corners stands for that of the other paths. "
    append text "The other paths follow from the expressions of the budget section of design/spec.tcl at the nominal code.\n\n"
    append text [::scuvi::budget::table $count]
    append text "\n## Hand-over\n\n"
    set nominal_n [dict get $design loop current_sense_n]
    append text [format "Each N-side input gives each selector a hand-over copy of %d of its shunt's %d fingers, so the two inputs together add copy (IC_P + sense_p - IC_N - sense_n), %.3g uA, to the N-side input of each selector, the difference of the standing copies at the nominal code. " \
        [dict get $nominal_n M7 fingers] [dict get $nominal_n M1 fingers] \
        [expr {1e6 * [dict get $nominal copy] * ([dict get $nominal ic_p] + [dict get $nominal sense_p] - [dict get $nominal ic_n] - [dict get $nominal sense_n])}]]
    lassign [dict get $design trough] margin corner trough_current floor
    append text [format "It follows the N-side shunts' current, so when the N cell is off the N-side input of a selector falls to a floor of %.3g uA. " [expr {$floor * 1e6}]]
    append text [format "At vcm = %g V and the THD bench's peak of %g V the P cell's output falls to IC_P (1 - %g V / Vdc_P)^2, and its selector input, with its sensing bias, stays %.0f %% over that floor at %s, the least over the corners (trough %.3g uA), against the %.0f %% that the search asks.\n" \
        $::scuvi::converter::trough_vcm $::scuvi::converter::trough_peak $::scuvi::converter::trough_peak \
        [expr {100 * $margin}] $corner [expr {$trough_current * 1e6}] [expr {100 * [dict get $inputs scale trough_margin]}]]
    if {[dict exists $design flatness]} {
        append text [dict get $design flatness]
    }
    append text "\n## Offset\n\n"
    append text [format "The input pair of each cell and every copy pair, added in quadrature, give %.2f mV at 3 sigma on the N side and %.2f mV on the P side, against %g mV.\n\n" \
        [expr {[lindex $offset 2] * 1e3}] [expr {[lindex $offset 3] * 1e3}] [expr {[dict get $design offset_limit] * 1e3}]]
    lassign [dict get $design between] between pair_n pair_p copies
    append text [format "Where a selector compares the two cells, the offset between them is the difference of the two input pairs' offsets and the errors of the N-side and P-side copies into node X: sigma %.2f mV (pairs %.2f and %.2f mV, copies %.2f mV), %.2f mV at 3 sigma.\n\n" \
        [expr {$between * 1e3}] [expr {$pair_n * 1e3}] [expr {$pair_p * 1e3}] [expr {$copies * 1e3}] [expr {3 * $between * 1e3}]]

    append text "## Area\n\n| Cell | Predicted area (um2) |\n|---|---|\n"
    dict for {cell value} [dict get $area cells] {
        append text [format "| %s | %.0f |\n" $cell $value]
    }
    append text [format "| total | %.0f |\n\n" [dict get $area total]]
    append text "The total counts each cell once, while the converter holds two of each sensing input and two selectors, so it is not the converter's area. "
    append text "The prediction is the placer's own estimate for vi_cell_n, and one row per model for the cells without a floor plan. "
    if {[dict exists $design magic]} {
        set magic [dict get $design magic]
        set predicted [dict get $area cells vi_cell_n]
        append text [format "Magic's area of vi_cell_n in the sign-off run in build/signoff is %.1f um2 against %.1f um2 predicted, a ratio of %.3f (the specification asks for 15 %%). " \
            $magic $predicted [expr {$predicted / $magic}]]
        append text "That run must be of these sizes, which `bin/scuvi area` checks after every sign-off run in `make test`.\n\n"
    } else {
        append text "No sign-off run was found in build/signoff, so Magic's area is not given here. `bin/scuvi area` prints it after every sign-off run in `make test`.\n\n"
    }

    append text "## DAC\n\n"
    lassign [range $target] i0 top
    append text [format "The DAC's unit I0 is %g uA, so codes 1 to %d give IC_N from %g to %g uA, the whole tuning range. " \
        [expr {$i0 * 1e6}] [expr {round($top / $i0)}] [expr {$i0 * 1e6}] [expr {$top * 1e6}]]
    append text [format "The nominal code %d gives IC_N = %g uA, where the cells give %.2f uS each from the tables and the output stage's gain of %.3g over the copy scale of %g brings the converter to %.1f uS.\n\n" \
        [dict get $design code] [expr {[dict get $design ic_n] * 1e6}] [expr {[dict get $n gm] * 1e6}] \
        [dict get $nominal gain] [dict get $design copy] \
        [expr {[dict get $n gm] * [dict get $nominal gain] * [dict get $design copy] * 1e6}]]

    append text "## THD at 0.4 Vpp\n\n"
    if {$confirm eq ""} {
        append text "Not run (--confirm no).\n\n"
    } else {
        append text "The N cell runs at vcm = 1.5 V on its schematic netlist and the P triple at vcm = 0.3 V with its drain nodes and tail loop ideal, because the tool runs it before it sizes the P cell's loop. The drawn P cell is judged by its own THD bench in the sign-off run.\n\n"
        append text "| Corner | N clean (%) | N, M3 doubled (%) | P clean (%) | P, M3 doubled (%) |\n|---|---|---|---|---|\n"
        foreach corner $corners {
            set name [dict get $corner name]
            append text [format "| %s | %.3f | %.3f | %.3f | %.3f |\n" $name \
                [dict get $confirm n $name clean] [dict get $confirm n $name doubled] \
                [dict get $confirm p $name clean thd_pct] [dict get $confirm p $name doubled thd_pct]]
        }
        append text "\n"
    }

    append text "## Cost\n\n"
    append text [format "The search over the tables took %.1f s and ran no ngspice. " $searched]
    if {$confirm ne ""} {
        append text [format "The confirmation ran %d ngspice runs: the N cell's THD sweep over the %d corners, clean and doubled, in %.1f s, and the P triple's in %.1f s. " \
            [dict get $confirm runs] [llength $corners] [dict get $confirm n_seconds] [dict get $confirm p_seconds]]
        append text [format "One corner sweep of a cell bench (%d runs) took %.1f s in this run, so the sizing cost %.1f corner sweeps. " \
            [llength $corners] [expr {[dict get $confirm n_seconds] / 2.0}] [expr {$seconds / ([dict get $confirm n_seconds] / 2.0)}]]
    }
    append text [format "The whole command took %.1f s.\n" $seconds]
    return $text
}

package provide scuvi::headroom 0.1
package require scuvi::tables
package require scuvi::corners
package require scuvi::size
package require scuvi::sizes
package require scuvi::cells
package require scuvi::netlist
package require scuvi::options

namespace eval ::scuvi::headroom {
    namespace export cases tail_vds_min n_tail_least n_input_bound p_tail_least p_input_bound p_middle rows binding verdict report main
    # row, what it holds, and the cases in which the specification needs it
    variable rows {
        n_input    {N cell input bound, the least vcm: VGS1 + least tail VDS, at most the N limit} {nominal top}
        p_input    {P cell input bound, the largest vcm: vdd - VSG1 - least tail VSD, at least the P limit} {nominal top}
        crossover  {overlap of the two input bounds, at least 0.1 V} {nominal}
        n_tail     {VS of the N cell at vcm = vdd/2 over the least tail VDS} {nominal}
        p_tail     {vdd - VS of the P cell at vcm = vdd/2 over the least tail VSD} {nominal}
        n_sense    {N cell output: vdd - 0.35 V at or above VS + VDSAT of M1 at the signal peak} {nominal top}
        p_sense    {P cell output: 0.15 V at or below VS - VSDAT of M1 at the signal peak} {nominal top}
        n_m3_drain {N cell M3 drain, held by the common gate M13, between VS + VDSAT3 and vdd - VSDAT5} {nominal top}
        p_m3_drain {P cell M3 drain, held at 0.1 V, at or below VS - VSDAT3} {nominal top}
    }
    variable sense_n 0.35
    variable sense_p 0.15
    variable held_p 0.1
    variable overlap 0.1
}

# The two bias cases. At the nominal IC the vcm-dependent rows are taken at the ends of the
# gm_ratio sweep with the THD bench's peak on the gate. At the top of the tuning range they
# are taken at the gm_tuning row's common modes, with no signal.
proc ::scuvi::headroom::cases {target} {
    set vdd [dict get $target vdd]
    return [dict create \
        nominal [dict create ic [dict get $target ic_n] n_vcm 1.7 p_vcm 0.1 peak 0.1 n_limit 1.4 p_limit 0.4] \
        top [dict create ic [dict get $target ic_top] n_vcm 1.4 p_vcm 0.4 peak 0.0 n_limit 1.4 p_limit 0.4]]
}

# The least VDS at which a tail with its gate at `vgs` still carries `density`. Below the
# lowest grid VDS the device is taken as linear in VDS. Empty when it cannot carry it.
proc ::scuvi::headroom::tail_vds_min {table l vgs density} {
    set drains [dict get $table drains]
    set currents {}
    foreach vds $drains {
        lappend currents [dict get [::scuvi::tables::lookup $table $l $vds 0 vgs $vgs] id_per_um]
    }
    if {$density <= [lindex $currents 0]} {
        return [expr {[lindex $drains 0] * $density / [lindex $currents 0]}]
    }
    for {set i 0} {$i < [llength $drains] - 1} {incr i} {
        set a [lindex $currents $i]
        set b [lindex $currents $i+1]
        if {$density <= $b && $b > $a} {
            set va [lindex $drains $i]
            set vb [lindex $drains $i+1]
            return [expr {$va + ($density - $a) / ($b - $a) * ($vb - $va)}]
        }
    }
    return {}
}

# The least VSD of the P tail at its largest gate drive, its gate at the P-side bound, when it
# carries 3 IC_P. Empty when it cannot.
proc ::scuvi::headroom::p_tail_least {tables tail ic_p vdd} {
    variable sense_p
    return [tail_vds_min [dict get $tables [dict get $tail model]] [dict get $tail l] \
        [expr {$vdd - $sense_p}] [expr {3 * $ic_p / [::scuvi::sizes::width $tail]}]]
}

# The least VDS of the N tail at its largest gate drive, the ceiling that the common gate M13
# leaves, when it carries 3 IC. Empty when it cannot.
proc ::scuvi::headroom::n_tail_least {tables cell ic vdd} {
    set m7 [dict get $cell M7]
    set held [::scuvi::size::held_drain $tables $cell $ic $vdd]
    return [tail_vds_min [dict get $tables [dict get $m7 model]] [dict get $m7 l] [dict get $held ceiling] \
        [expr {3 * $ic / [::scuvi::sizes::width $m7]}]]
}

# The N input bound, VGS1 + the least tail VDS, with the drains at the N-side bound. Inf when
# the tail cannot carry 3 IC.
proc ::scuvi::headroom::n_input_bound {tables cell least ic vdd} {
    variable sense_n
    if {$least eq ""} {
        return Inf
    }
    set m1 [dict get $cell M1]
    set point [::scuvi::tables::saturated [dict get $tables [dict get $m1 model]] [dict get $m1 l] \
        [expr {$vdd - $sense_n - $least}] $least density [expr {$ic / [::scuvi::sizes::width $m1]}]]
    return [expr {[dict get $point vgs] + $least}]
}

# The P input bound, vdd - VSG1 - the least tail VSD, with the drains at the P-side bound.
# -Inf when the tail cannot carry 3 IC_P.
proc ::scuvi::headroom::p_input_bound {tables triple least ic_p vdd} {
    variable sense_p
    if {$least eq ""} {
        return -Inf
    }
    set point [::scuvi::tables::saturated [dict get $tables [dict get $triple model]] [dict get $triple l] \
        [expr {$vdd - $sense_p - $least}] [::scuvi::size::p_vsb $least] density [expr {$ic_p / [::scuvi::sizes::width $triple]}]]
    return [expr {$vdd - [dict get $point vgs] - $least}]
}

# The P triple at mid-supply, as attempt gives it: its point with vs measured from vdd, or
# {off message} when the cell is off there.
proc ::scuvi::headroom::p_middle {tables triple ic_p vdd} {
    variable sense_p
    return [attempt {::scuvi::size::p_triple_point [dict get $tables [dict get $triple model]] \
        [::scuvi::sizes::width $triple] [dict get $triple l] $ic_p [expr {$vdd / 2.0}] [expr {$vdd - $sense_p}]}]
}

# The figures of every row at one corner and one case, each a dict of value, margin and
# words. Voltages of the P cell are worked in magnitudes from vdd and given back as voltages.
proc ::scuvi::headroom::corner_rows {tables cell p_cell case vdd} {
    variable sense_n
    variable sense_p
    variable held_p
    variable overlap
    set ic [dict get $case ic]
    set ic_p [dict get $case ic_p]
    set peak [dict get $case peak]
    set m1 [dict get $cell M1]
    set m5 [dict get $cell M5]
    set m7 [dict get $cell M7]
    set n_table [dict get $tables [dict get $m1 model]]
    set w1 [::scuvi::sizes::width $m1]
    set l1 [dict get $m1 l]
    set result [dict create]

    # N tail at the largest gate drive that the loop gives, M13 at the edge of saturation
    set m5_point [::scuvi::tables::lookup [dict get $tables [dict get $m5 model]] [dict get $m5 l] \
        0.3 0 density [expr {(1 + [::scuvi::size::loop_share $cell]) * $ic / [::scuvi::sizes::width $m5]}]]
    set d3_top [expr {$vdd - [dict get $m5_point vdsat]}]
    set held [::scuvi::size::held_drain $tables $cell $ic $vdd]
    set n_tail [n_tail_least $tables $cell $ic $vdd]

    # P tail at the largest gate drive, its gate at the P-side bound
    set p_tail [p_tail_least $tables [dict get $p_cell tail] $ic_p $vdd]
    set p1 [dict get $p_cell triple]
    set p_table [dict get $tables [dict get $p1 model]]
    set wp [::scuvi::sizes::width $p1]
    set lp [dict get $p1 l]

    # input bounds
    set n_low [n_input_bound $tables $cell $n_tail $ic $vdd]
    if {$n_tail eq ""} {
        dict set result n_tail [dict create value none margin -Inf words "the tail cannot carry 3 IC"]
    }
    set p_high [p_input_bound $tables $p1 $p_tail $ic_p $vdd]
    if {$p_tail eq ""} {
        dict set result p_tail [dict create value none margin -Inf words "the tail cannot carry 3 IC_P"]
    }
    dict set result n_input [dict create value $n_low margin [expr {[dict get $case n_limit] - $n_low}] \
        words [expr {$n_tail eq "" ? "the tail cannot carry 3 IC" : "at most [dict get $case n_limit] V"}]]
    dict set result p_input [dict create value $p_high margin [expr {$p_high - [dict get $case p_limit]}] \
        words [expr {$p_tail eq "" ? "the tail cannot carry 3 IC_P" : "at least [dict get $case p_limit] V"}]]
    dict set result crossover [dict create value [expr {$p_high - $n_low}] \
        margin [expr {$p_high - $n_low - $overlap}] words "at least $overlap V"]

    # tails at mid-supply
    set middle [expr {$vdd / 2.0}]
    if {$n_tail ne ""} {
        set found [attempt {::scuvi::size::triple_point $n_table $w1 $l1 $ic $middle [expr {$vdd - $sense_n}]}]
        if {[dict exists $found vs]} {
            dict set result n_tail [dict create value $n_tail margin [expr {[dict get $found vs] - $n_tail}] \
                words "VS [format %.3f [dict get $found vs]] V"]
        } else {
            dict set result n_tail [dict create value none margin -Inf words [dict get $found off]]
        }
    }
    if {$p_tail ne ""} {
        set found [p_middle $tables $p1 $ic_p $vdd]
        if {[dict exists $found vs]} {
            dict set result p_tail [dict create value $p_tail margin [expr {[dict get $found vs] - $p_tail}] \
                words "vdd - VS [format %.3f [dict get $found vs]] V"]
        } else {
            dict set result p_tail [dict create value none margin -Inf words [dict get $found off]]
        }
    }

    # sensing nodes at the signal peak
    set vd [expr {$vdd - $sense_n}]
    set point [::scuvi::size::triple_point $n_table $w1 $l1 $ic [dict get $case n_vcm] $vd]
    set vs [dict get $point vs]
    set gate [expr {[dict get $case n_vcm] + $peak - $vs}]
    set peak_point [::scuvi::tables::saturated $n_table $l1 [expr {$vd - $vs}] $vs vgs $gate]
    set floor [expr {$vs + [dict get $peak_point vdsat]}]
    dict set result n_sense [dict create value $floor margin [expr {$vd - $floor}] \
        words "node floor [format %.3f $vd] V, vcm [dict get $case n_vcm] V"]

    set vd [expr {$vdd - $sense_p}]
    set point [::scuvi::size::p_triple_point $p_table $wp $lp $ic_p [expr {$vdd - [dict get $case p_vcm]}] $vd]
    set vs [dict get $point vs]
    set gate [expr {$vdd - [dict get $case p_vcm] + $peak - $vs}]
    set peak_point [::scuvi::tables::saturated $p_table $lp [expr {$vd - $vs}] [::scuvi::size::p_vsb $vs] vgs $gate]
    set ceiling [expr {$vdd - $vs - [dict get $peak_point vdsat]}]
    dict set result p_sense [dict create value $ceiling margin [expr {$ceiling - $sense_p}] \
        words "node ceiling $sense_p V, vcm [dict get $case p_vcm] V"]

    # M3 drains
    set point [::scuvi::size::triple_point $n_table $w1 $l1 $ic [dict get $case n_vcm] [expr {$vdd - $sense_n}]]
    set vs [dict get $point vs]
    set d3 [dict get $held d3]
    # M3 saturated has the size, current, source and gate of M1, so it has M1's VDSAT; a
    # lookup at its own drain would take a VDS in triode, below the tables when it is short
    set low [expr {$vs + [dict get $point vdsat]}]
    set high $d3_top
    set below [expr {$d3 - $low}]
    set above [expr {$high - $d3}]
    dict set result n_m3_drain [dict create value $d3 margin [expr {min($below, $above)}] \
        words "[format %.3f $low] to [format %.3f $high] V, [expr {$below < $above ? {M3 side} : {M5 side}}]"]

    set point [::scuvi::size::p_triple_point $p_table $wp $lp $ic_p [expr {$vdd - [dict get $case p_vcm]}] [expr {$vdd - $held_p}]]
    set vs [dict get $point vs]
    set ceiling [expr {$vdd - $vs - [dict get $point vdsat]}]
    dict set result p_m3_drain [dict create value $ceiling margin [expr {$ceiling - $held_p}] \
        words "held at $held_p V, vcm [dict get $case p_vcm] V"]
    return $result
}

# Runs a script in the caller's frame. A cell that is off, where its input device would need
# more VGS than the common mode leaves it, gives {off message}; any other error stands.
proc ::scuvi::headroom::attempt {script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq {SCUVI OFF}} {
            return [dict create off $result]
        }
        return -options $options $result
    }
    return $result
}

# The corner of least margin, the first on a tie, as {corner margin}.
proc ::scuvi::headroom::binding {margins} {
    set found {}
    dict for {corner margin} $margins {
        if {![string is double -strict $margin]} {
            error "headroom: the margin at $corner is $margin, which is not a number"
        }
        if {$found eq "" || $margin < [lindex $found 1]} {
            set found [list $corner $margin]
        }
    }
    if {$found eq ""} {
        error "headroom: no margin to pick from"
    }
    return $found
}

# A row passes when its margin is not negative.
proc ::scuvi::headroom::verdict {margin} {
    if {![string is double -strict $margin]} {
        error "headroom: the margin $margin is not a number"
    }
    return [expr {$margin >= 0 ? "pass" : "fail"}]
}

# Every row at every corner in both cases, as case -> row -> corner -> figures.
proc ::scuvi::headroom::compute {folder corners sizes inputs} {
    variable rows
    set cell [::scuvi::cells::n_model $sizes]
    ::scuvi::cells::check_sizes vi_cell_n $sizes
    foreach name {M1 M5 M7 M13 M14 M18} {
        ::scuvi::size::check_unit $name [dict get $cell $name]
    }
    set target [dict get $inputs target]
    set vdd [dict get $target vdd]
    if {![dict exists $sizes vi_cell_p M1] || ![dict exists $sizes vi_cell_p M7]} {
        error "headroom: the sizes hold no triple M1 and tail M7 of vi_cell_p"
    }
    set p_cell [dict create triple [dict get $sizes vi_cell_p M1] tail [dict get $sizes vi_cell_p M7]]
    ::scuvi::size::check_unit "the P triple" [dict get $p_cell triple]
    ::scuvi::size::check_unit "the P tail" [dict get $p_cell tail]

    set results [dict create]
    dict for {name case} [cases $target] {
        dict set case ic_p [expr {[dict get $case ic] * [dict get $target ic_p_ratio]}]
        foreach corner $corners {
            set tables [::scuvi::size::corner_tables $folder $corner]
            if {[catch {corner_rows $tables $cell $p_cell $case [dict get $corner vdd]} figures options]} {
                dict set options -errorinfo "headroom: $name case at [dict get $corner name]: $figures\n[dict get $options -errorinfo]"
                return -options $options "headroom: $name case at [dict get $corner name]: $figures"
            }
            dict for {row values} $figures {
                dict set results $name $row [dict get $corner name] $values
            }
        }
    }
    return [dict create results $results p_cell $p_cell cases [cases $target] target $target]
}

proc ::scuvi::headroom::volts {value} {
    if {![string is double -strict $value] || abs($value) == Inf} {
        return $value
    }
    return [format %.3f $value]
}

proc ::scuvi::headroom::millivolts {value} {
    if {$value == -Inf} {
        return "none"
    }
    return [format %.0f [expr {1000 * $value}]]
}

# The rows that fail where the specification needs them, as "case row corner margin".
proc ::scuvi::headroom::failures {computed} {
    variable rows
    set found {}
    foreach {row words needed} $rows {
        foreach name $needed {
            dict for {corner values} [dict get $computed results $name $row] {
                if {[verdict [dict get $values margin]] eq "fail"} {
                    lappend found [list $name $row $corner [dict get $values margin]]
                }
            }
        }
    }
    return $found
}

proc ::scuvi::headroom::fingers {size} {
    set count [dict get $size fingers]
    return [expr {$count == 1 ? "one finger" : "$count fingers"}]
}

proc ::scuvi::headroom::report {computed corners shown} {
    variable rows
    set target [dict get $computed target]
    set p_cell [dict get $computed p_cell]
    set cases [dict get $computed cases]
    set p1 [dict get $p_cell triple]
    set tail [dict get $p_cell tail]
    set text "Generated by lib/headroom.tcl (bin/scuvi headroom) from $shown and the gm/ID tables.\n\n"
    append text "# Headroom of the converter\n\n"
    append text "Each row below is a voltage bound of the converter's headroom table, worked from the gm/ID tables at each of the [llength $corners] corners of the specification, "
    append text "at the nominal IC_N of [format %g [expr {[dict get $target ic_n] * 1e6}]] uA and at [format %g [expr {[dict get $target ic_top] * 1e6}]] uA, the top of the tuning range. "
    append text "IC_P is [dict get $target ic_p_ratio] times IC_N. The margin is positive where the bound is met, and a row fails where its margin is negative. "
    append text "Each binding corner is named by its measured effect.\n\n"
    append text "## Method\n\n"
    append text "The N cell is taken from the sizes as drawn. Of the P cell the rows take only the triple "
    append text "([dict get $p1 model], [fingers $p1] of [dict get $p1 w] um at L = [dict get $p1 l] um) "
    append text "and the tail ([dict get $tail model], [fingers $tail] of [dict get $tail w] um at L = [dict get $tail l] um), from the sizes that the tool writes for it. "
    append text "Each tail is worked at the largest gate voltage that its loop can give: the N tail from a gate at the M3 drain that the common gate M13 holds, less the VDSAT of M13, "
    append text "and the P tail from a gate at 0.15 V. Its least VDS is the VDS at which it still carries three times its cell's IC, linear in VDS below 0.1 V. "
    append text "A VDS above 0.9 V, the top of the tables, is taken at 0.9 V, where these devices are saturated.\n\n"
    append text "At the nominal IC the N rows are taken at vcm = [dict get $cases nominal n_vcm] V and the P rows at [dict get $cases nominal p_vcm] V, with the input gate [dict get $cases nominal peak] V beyond vcm, the peak of the THD bench. "
    append text "At the top of the tuning range they are taken at the gm_tuning row's [dict get $cases top n_vcm] V and [dict get $cases top p_vcm] V with no signal. "
    append text "The input bounds are held to those common modes, the lowest and highest at which a single cell carries the signal in a row of the specification. "
    append text "The crossover and the tails at mid-supply are required at the nominal IC only, because at the top of the tuning range the two cells cannot both be on at mid-supply.\n\n"

    foreach {name title} {nominal "Nominal IC" top "Top of the tuning range"} {
        set case [dict get $cases $name]
        append text "## $title, IC_N = [format %g [expr {[dict get $case ic] * 1e6}]] uA\n\n"
        append text "| Row | Bound | Least margin (mV) | Binding corner | Required | Result |\n|---|---|---|---|---|---|\n"
        foreach {row words needed} $rows {
            set margins [dict create]
            dict for {corner values} [dict get $computed results $name $row] {
                dict set margins $corner [dict get $values margin]
            }
            lassign [binding $margins] corner margin
            set required [expr {$name in $needed ? "yes" : "no"}]
            set result [verdict $margin]
            if {$required eq "no"} {
                set result "$result, not required"
            }
            set described [::scuvi::corners::describe [::scuvi::size::corner_named $corners $corner]]
            append text "| $row | $words | [millivolts $margin] | $described | $required | $result |\n"
        }
        append text "\nMargins in mV at each corner:\n\n"
        set header "| Corner | Process | Temperature (C) |"
        set rule "|---|---|---|"
        foreach {row words needed} $rows {
            append header " $row |"
            append rule "---|"
        }
        append text "$header\n$rule\n"
        foreach corner $corners {
            set line "| [dict get $corner name] | [::scuvi::corners::effect [dict get $corner process]] | [dict get $corner temp] |"
            foreach {row words needed} $rows {
                append line " [millivolts [dict get $computed results $name $row [dict get $corner name] margin]] |"
            }
            append text "$line\n"
        }
        append text "\n"
    }

    set failed [failures $computed]
    if {[llength $failed] == 0} {
        append text "Every required row holds at every corner in both cases.\n"
    } else {
        append text "Required rows that fail:\n\n"
        foreach entry $failed {
            lassign $entry name row corner margin
            set values [dict get $computed results $name $row $corner]
            set figure [expr {$margin == -Inf ? [dict get $values words] : "[millivolts $margin] mV"}]
            append text "- $row, [expr {$name eq "nominal" ? "nominal IC" : "top of the tuning range"}], at $corner ([::scuvi::corners::describe [::scuvi::size::corner_named $corners $corner]]): $figure\n"
        }
    }
    return $text
}

proc ::scuvi::headroom::main {root args} {
    set options [::scuvi::options::parse headroom [dict create \
        --sizes [file join $root design vi_converter.sizes] \
        --spec [file join $root design spec.tcl] \
        --bias [file join $root design vi_converter.bias] \
        --tables [file join $root build tables] \
        --limits [file join $root signoff vi_converter.limits.toml] \
        --report [file join $root doc reports headroom.md]] $args \
        "--sizes FILE --spec FILE --bias FILE --tables DIR --limits FILE --report FILE"]
    set corners [::scuvi::corners::read [dict get $options --limits]]
    set sizes [::scuvi::sizes::read [dict get $options --sizes]]
    set inputs [::scuvi::size::biased [::scuvi::size::inputs [dict get $options --spec]] \
        [::scuvi::size::bias [dict get $options --bias]]]
    set computed [compute [dict get $options --tables] $corners $sizes $inputs]
    set shown "[::scuvi::netlist::relative $root [dict get $options --sizes]], [::scuvi::netlist::relative $root [dict get $options --bias]] and [::scuvi::netlist::relative $root [dict get $options --spec]]"
    ::scuvi::netlist::write [dict get $options --report] [report $computed $corners $shown]
    set failed [failures $computed]
    foreach entry $failed {
        lassign $entry name row corner margin
        set values [dict get $computed results $name $row $corner]
        set figure [expr {$margin == -Inf ? [dict get $values words] : "by [millivolts $margin] mV"}]
        puts "headroom: $row fails in the $name case at $corner, $figure"
    }
    if {[llength $failed]} {
        error "[llength $failed] required rows fail; the report is [::scuvi::netlist::relative $root [dict get $options --report]]"
    }
    puts "headroom: every required row holds; the report is [::scuvi::netlist::relative $root [dict get $options --report]]"
}

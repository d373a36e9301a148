package provide scuvi::budget 0.1
package require scuvi::tables
package require scuvi::size
package require scuvi::sizes
package require scuvi::resistor
package require scuvi::corners

namespace eval ::scuvi::budget {
    namespace export n_cell_paths n_cell_corners n_cell_table spread evaluate limit multipliers cases binding count hold table
    # path, what it is, and whether the cell bench's vdd pin carries it
    variable n_cell {
        n_bias_diode    {the pgate diode of bias_lines, M1 and M2, fed by the DAC} 1
        n_reference     {M5 into M3} 1
        n_loop          {M5 through the common gate M13 into the sink M14} 1
        n_gate_line     {the cgr diode of bias_lines, M10, at the loop current} 1
        n_input         {M1 and M2 from out1 and out2} 0
    }
    variable typical tt_025C_1v80
    variable functions {min max}
    variable settle 1e-6
    variable steps 60
}

proc ::scuvi::budget::device {tables cell name} {
    set size [dict get $cell $name]
    ::scuvi::size::check_unit $name $size
    return [list [dict get $tables [dict get $size model]] [dict get $size l] [::scuvi::sizes::width $size]]
}

# M4 (M1 of bias_lines) carries IC with its drain at the source of the diode M12 (M2 there),
# so its VSD is its VSG less that of M12, whose body sits at vdd and so sees the VSD of M4 as VSB.
proc ::scuvi::budget::bias_diode {tables cell ic} {
    variable settle
    variable steps
    lassign [device $tables $cell M4] table4 l4 w4
    lassign [device $tables $cell M12] table12 l12 w12
    set vsd4 0.4
    for {set k 0} {$k < $steps} {incr k} {
        set vsg4 [dict get [::scuvi::tables::lookup $table4 $l4 $vsd4 0 density [expr {$ic / $w4}]] vgs]
        set vsg12 [dict get [::scuvi::size::diode_point $table12 $l12 [expr {$ic / $w12}] $vsd4] vgs]
        set next [expr {$vsg4 - $vsg12}]
        if {abs($next - $vsd4) < $settle} {
            return [dict create vsg4 $vsg4 vsg12 $vsg12 vsd4 $next]
        }
        set vsd4 [expr {0.5 * ($vsd4 + $next)}]
    }
    error "budget: the drain of M4 does not settle"
}

# M5 at the VSG of M4 feeds the M3 drain, which the common gate M13 holds, and M3 takes what
# the sink M14 leaves, the sink's drain being the tail gate. The common source moves with the
# current of M3, and the tail gate with the source.
proc ::scuvi::budget::reference {tables cell ic vsg4 vcm vout vdd} {
    variable settle
    variable steps
    lassign [device $tables $cell M3] table3 l3 w3
    lassign [device $tables $cell M5] table5 l5 w5
    lassign [device $tables $cell M7] table7 l7 w7
    set held [::scuvi::size::held_drain $tables $cell $ic $vdd]
    set d3 [dict get $held d3]
    set delivered [expr {[dict get [::scuvi::tables::lookup $table5 $l5 [expr {$vdd - $d3}] 0 vgs $vsg4] id_per_um] * $w5}]
    set current $ic
    for {set k 0} {$k < $steps} {incr k} {
        set triple [::scuvi::size::triple_point $table3 $w3 $l3 $current $vcm $d3]
        set vs [dict get $triple vs]
        set g7 [dict get [::scuvi::tables::saturated $table7 $l7 $vs 0 density [expr {3 * $current / $w7}]] vgs]
        set sink [::scuvi::size::sink_current $tables $cell $ic $g7]
        set next [expr {$delivered - $sink}]
        if {abs($next - $current) / $ic < $settle} {
            return [dict create current $next sink $sink delivered $delivered vs $vs d3 $d3 g7 $g7 \
                line [dict get $held line]]
        }
        set current [expr {0.5 * ($current + $next)}]
    }
    error "budget: the current of M3 does not settle"
}

# The current of each path of vi_cell_n from vdd to vss at vin = 0, at the corner of the
# tables. The cgr diode carries the loop current that M5 adds over M4.
proc ::scuvi::budget::n_cell_paths {tables cell ic vcm vout vdd} {
    variable n_cell
    set bias [bias_diode $tables $cell $ic]
    set vsg4 [dict get $bias vsg4]
    set reference [reference $tables $cell $ic $vsg4 $vcm $vout $vdd]

    # input pair
    lassign [device $tables $cell M1] table1 l1 w1
    set vs [dict get $reference vs]
    set m1 [::scuvi::tables::saturated $table1 $l1 [expr {$vout - $vs}] $vs vgs [expr {$vcm - $vs}]]
    set input [expr {2 * [dict get $m1 id_per_um] * $w1}]

    set paths [dict create n_bias_diode $ic n_reference [dict get $reference current] \
        n_loop [dict get $reference sink] n_gate_line [expr {[::scuvi::size::loop_share $cell] * $ic}] n_input $input]
    set bench 0.0
    foreach {name words counted} $n_cell {
        if {$counted} {
            set bench [expr {$bench + [dict get $paths $name]}]
        }
    }
    set nodes [dict create pgate [expr {$vdd - $vsg4}] shift [expr {$vdd - $vsg4 + [dict get $bias vsg12]}] \
        d3 [dict get $reference d3] s $vs y [dict get $reference g7] cgr [dict get $reference line]]
    set total 0.0
    dict for {name current} $paths {
        set total [expr {$total + $current}]
    }
    return [dict create paths $paths bench $bench total $total nodes $nodes]
}

# The count of vi_cell_n at every corner, as corner name -> the result of n_cell_paths.
proc ::scuvi::budget::n_cell_corners {folder corners cell ic vcm vout vdd} {
    set counts [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set tables [::scuvi::size::corner_tables $folder $corner]
        if {[catch {n_cell_paths $tables $cell $ic $vcm $vout $vdd} result options]} {
            return -options $options "budget: vi_cell_n at $name: $result"
        }
        dict set counts $name $result
    }
    return $counts
}

proc ::scuvi::budget::figure {count name} {
    if {$name in {bench total}} {
        return [dict get $count $name]
    }
    return [dict get $count paths $name]
}

# The count of vi_cell_n at every corner in markdown: each path at typical with its least
# and largest over the corners, and the spread of the total.
proc ::scuvi::budget::n_cell_table {counts corners} {
    variable n_cell
    variable typical
    if {![dict exists $counts $typical]} {
        error "budget: no count of vi_cell_n at the typical corner $typical"
    }
    set rows {}
    foreach {name words counted} $n_cell {
        lappend rows $name $words
    }
    lappend rows bench {vdd pin of the cell bench, every path but the input pair} \
        total {every path, as the converter draws it}
    set text "| Path | What it is | Typical (uA) | Least (uA) | Corner | Largest (uA) | Corner |\n|---|---|---|---|---|---|---|\n"
    foreach {name words} $rows {
        set least {}
        set largest {}
        foreach corner $corners {
            set value [figure [dict get $counts [dict get $corner name]] $name]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $corner]
            }
            if {$largest eq "" || $value > [lindex $largest 0]} {
                set largest [list $value $corner]
            }
        }
        append text [format "| %s | %s | %.3f | %.3f | %s | %.3f | %s |\n" $name $words \
            [microamperes [figure [dict get $counts $typical] $name]] \
            [microamperes [lindex $least 0]] [::scuvi::corners::describe [lindex $least 1]] \
            [microamperes [lindex $largest 0]] [::scuvi::corners::describe [lindex $largest 1]]]
    }
    set factors [spread [dict map {corner count} $counts {dict get $count total}]]
    set low [lindex [lsort -real [dict values $factors]] 0]
    set high [lindex [lsort -real [dict values $factors]] end]
    append text [format "\nOver the %d corners the total moves by %+.1f %% to %+.1f %% of its typical value.\n" \
        [llength $corners] [expr {100 * ($low - 1)}] [expr {100 * ($high - 1)}]]
    return $text
}

# Each corner's total over that of the typical corner, as corner name -> factor.
proc ::scuvi::budget::spread {totals {typical {}}} {
    if {$typical eq ""} {
        set typical $::scuvi::budget::typical
    }
    if {![dict exists $totals $typical]} {
        error "budget: no total at the typical corner $typical to take the spread from"
    }
    dict for {corner value} $totals {
        if {![finite $value] || $value <= 0} {
            error "budget: the total at $corner is $value, not a positive number"
        }
    }
    set reference [dict get $totals $typical]
    set factors [dict create]
    dict for {corner value} $totals {
        dict set factors $corner [expr {double($value) / $reference}]
    }
    return $factors
}

proc ::scuvi::budget::microamperes {value} {
    return [expr {$value * 1e6}]
}

proc ::scuvi::budget::finite {value} {
    return [expr {[::scuvi::sizes::finite $value] && abs(double($value)) < Inf}]
}

# scan reads 010 as ten where expr would read octal eight
proc ::scuvi::budget::decimal {number} {
    return [format %.17g [scan $number %g]]
}

# One expression of a path with the quantities put in. Only numbers, the quantities, the
# functions min and max, operators and parentheses are taken, so expr never sees a command.
proc ::scuvi::budget::current {expression quantities where} {
    variable functions
    set number {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set filled ""
    set depth 0
    set rest $expression
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest token]} {
            append filled " "
        } elseif {[regexp $number $rest token]} {
            append filled [decimal $token]
        } elseif {[regexp {^[A-Za-z_]\w*} $rest token]} {
            if {[regexp {^\s*\(} [string range $rest [string length $token] end]]} {
                if {$token ni $functions} {
                    error "budget: $where: unknown function $token in {$expression}"
                }
                append filled $token
            } else {
                if {![dict exists $quantities $token]} {
                    error "budget: $where: unknown variable $token in {$expression}"
                }
                set value [dict get $quantities $token]
                if {![finite $value]} {
                    error "budget: $where: the quantity $token = $value is not a finite number"
                }
                append filled "([decimal $value])"
            }
        } elseif {[regexp {^[-+*/(),]} $rest token]} {
            set depth [expr {$depth + ($token eq "(") - ($token eq ")")}]
            if {$depth < 0} {
                error "budget: $where: {$expression} cannot be read, a parenthesis closes that was not opened"
            }
            append filled $token
        } else {
            error "budget: $where: {$expression} cannot be read at \"[string range $rest 0 9]\""
        }
        set rest [string range $rest [string length $token] end]
    }
    if {$depth != 0} {
        error "budget: $where: {$expression} cannot be read, a parenthesis is left open"
    }
    if {[string trim $filled] eq ""} {
        error "budget: $where: the expression is empty"
    }
    if {[catch {expr "double($filled)"} value]} {
        error "budget: $where: {$expression} cannot be evaluated: [lindex [split $value \n] 0]"
    }
    if {$value != $value || abs($value) == Inf} {
        error "budget: $where: {$expression} gives $value A, which is not finite"
    }
    if {$value < 0} {
        error "budget: $where: {$expression} gives a negative current, [format %.4g $value] A"
    }
    return $value
}

# The current of each path {cell name expression about}, with the expression a Tcl expr
# over the quantities. Returns a list of dicts of cell, name, expression, about and current.
proc ::scuvi::budget::evaluate {paths quantities} {
    if {[catch {dict size $quantities}]} {
        error "budget: the quantities {$quantities} are not a dict"
    }
    set seen {}
    set result {}
    foreach path $paths {
        if {[catch {llength $path} count] || $count != 4} {
            error "budget: the path {$path} is not {cell name expression about}"
        }
        lassign $path cell name expression about
        if {[list $cell $name] in $seen} {
            error "budget: $cell $name is given twice"
        }
        lappend seen [list $cell $name]
        set current [current $expression $quantities "$cell $name"]
        lappend result [dict create cell $cell name $name expression $expression about $about current $current]
    }
    if {[llength $result] == 0} {
        error "budget: the plan holds no path"
    }
    return $result
}

# The max of one row of the limits file over `per`, by default the supply limit in A.
proc ::scuvi::budget::limit {path {name supply_current} {wanted uA} {per 1e6}} {
    set rows [::scuvi::corners::entries $path spec budget]

    set found {}
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            lappend found $row
        }
    }
    if {[llength $found] == 0} {
        error "budget: $path has no row $name"
    }
    if {[llength $found] > 1} {
        error "budget: $path has [llength $found] rows $name"
    }
    set row [lindex $found 0]
    if {![dict exists $row max]} {
        error "budget: the row $name of $path has no max"
    }
    set value [dict get $row max]
    if {![finite $value] || $value <= 0} {
        error "budget: the row $name of $path has max = $value, not a positive number"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {$unit ne $wanted} {
        error "budget: the row $name of $path is in [expr {$unit eq "" ? "no unit" : $unit}], not $wanted"
    }
    return [expr {$value / $per}]
}

proc ::scuvi::budget::celsius {temperature} {
    set value [format %g $temperature]
    return [string map {- n} $value]C
}

# The cases that the budget must hold, each as a dict of name, about and multiplier of the
# typical total. cards holds the res_xhigh_po cards nom and low, as resistor::card gives them.
# The reference is flat in ngspice, so a corner moves the total by its spread alone, res low
# by the ratio of the sheet resistances, and the card view by 1 / R(T) as well.
proc ::scuvi::budget::multipliers {corners spread cards} {
    foreach res {nom low} {
        if {![dict exists $cards $res]} {
            error "budget: no res_xhigh_po card at res $res"
        }
    }
    set nominal [dict get $cards nom]
    set low [dict get $cards low]
    foreach card [list $nominal $low] {
        if {![dict exists $card rs] || ![finite [dict get $card rs]] || [dict get $card rs] <= 0} {
            error "budget: the res_xhigh_po card {$card} has no positive sheet resistance"
        }
    }
    set res_low [expr {double([dict get $nominal rs]) / [dict get $low rs]}]

    # widest spread, over every corner and at each temperature
    set widest {}
    set worst [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $spread $name]} {
            error "budget: no corner spread at $name"
        }
        set factor [dict get $spread $name]
        if {![finite $factor] || $factor <= 0} {
            error "budget: the corner spread at $name is $factor, not a positive number"
        }
        set temperature [format %g [dict get $corner temp]]
        if {$widest eq "" || $factor > [dict get $spread $widest]} {
            set widest $name
        }
        if {![dict exists $worst $temperature] || $factor > [dict get $spread [dict get $worst $temperature]]} {
            dict set worst $temperature $name
        }
    }
    if {$widest eq ""} {
        error "budget: no corner to take the spread at"
    }

    set found {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend found [dict create name $name multiplier [dict get $spread $name] \
            about "ngspice, [::scuvi::corners::describe $corner]"]
    }
    lappend found [dict create name res_low multiplier [expr {$res_low * [dict get $spread $widest]}] \
        about [format "ngspice, res low (R %.3f of nominal), spread of %s" [expr {1.0 / $res_low}] \
            [::scuvi::corners::describe [::scuvi::size::corner_named $corners $widest]]]]
    foreach temperature [lsort -real [dict keys $worst]] {
        # at the card's tnom the card view is the ngspice view
        set ratio [::scuvi::resistor::ratio $nominal $temperature]
        if {abs($ratio - 1.0) < 1e-12} continue
        set ratio_low [::scuvi::resistor::ratio $low $temperature]
        set corner [dict get $worst $temperature]
        set described [::scuvi::corners::describe [::scuvi::size::corner_named $corners $corner]]
        lappend found [dict create name card_[celsius $temperature] \
            multiplier [expr {[dict get $spread $corner] / $ratio}] \
            about [format "card view at %s C (R %.3f of 25 C), spread of %s" $temperature $ratio $described]]
        lappend found [dict create name card_res_low_[celsius $temperature] \
            multiplier [expr {$res_low * [dict get $spread $corner] / $ratio_low}] \
            about [format "card view at %s C and res low (R %.3f of nominal at 25 C), spread of %s" \
                $temperature [expr {$ratio_low / $res_low}] $described]]
    }
    return $found
}

# The case of least margin, the first on a tie.
proc ::scuvi::budget::binding {cases} {
    set found {}
    foreach case $cases {
        set margin [dict get $case margin]
        if {![string is double -strict $margin]} {
            error "budget: the margin of [dict get $case name] is $margin, which is not a number"
        }
        if {$found eq "" || $margin < [dict get $found margin]} {
            set found $case
        }
    }
    if {$found eq ""} {
        error "budget: no case to pick from"
    }
    return $found
}

# Every case at a typical total in A against the limit in A. Returns a dict of limit,
# cases (each with its total and margin added) and binding, the case of least margin.
proc ::scuvi::budget::cases {total corners spread cards limit} {
    if {![finite $total] || $total < 0} {
        error "budget: the typical total $total is not a number of A"
    }
    if {![finite $limit] || $limit <= 0} {
        error "budget: the limit $limit is not a positive number of A"
    }
    set found {}
    foreach case [multipliers $corners $spread $cards] {
        set sum [expr {$total * [dict get $case multiplier]}]
        dict set case total $sum
        dict set case margin [expr {$limit - $sum}]
        lappend found $case
    }
    return [dict create limit $limit cases $found binding [binding $found]]
}

# The paths of a plan at typical and every case of their total.
proc ::scuvi::budget::count {paths quantities corners spread cards limit} {
    set evaluated [evaluate $paths $quantities]
    set total 0.0
    foreach path $evaluated {
        set total [expr {$total + [dict get $path current]}]
    }
    return [dict merge [cases $total $corners $spread $cards $limit] [dict create paths $evaluated total $total]]
}

# The count if every case holds the limit, and otherwise an error naming the binding case.
proc ::scuvi::budget::hold {count} {
    set case [dict get $count binding]
    if {[dict get $case margin] < 0} {
        error [format "budget: %s draws %.2f uA, past the limit of %g uA by %.2f uA" \
            [dict get $case about] [microamperes [dict get $case total]] \
            [microamperes [dict get $count limit]] [microamperes [expr {-[dict get $case margin]}]]]
    }
    return $count
}

# The path table and the case table of a count, in markdown.
proc ::scuvi::budget::table {count} {
    set text "| Cell | Path | What it is | Current at typical (uA) |\n|---|---|---|---|\n"
    foreach path [dict get $count paths] {
        append text [format "| %s | %s | %s | %.2f |\n" [dict get $path cell] [dict get $path name] \
            [dict get $path about] [microamperes [dict get $path current]]]
    }
    append text [format "| total | | | %.2f |\n" [microamperes [dict get $count total]]]
    append text "\n| Case | Multiplier | Total (uA) | Margin (uA) |\n|---|---|---|---|\n"
    foreach case [dict get $count cases] {
        append text [format "| %s | %.3f | %.2f | %.2f |\n" [dict get $case about] [dict get $case multiplier] \
            [microamperes [dict get $case total]] [microamperes [dict get $case margin]]]
    }
    set case [dict get $count binding]
    append text [format "\nThe binding case is %s, %.2f uA against the limit of %g uA.\n" [dict get $case about] \
        [microamperes [dict get $case total]] [microamperes [dict get $count limit]]]
    return $text
}

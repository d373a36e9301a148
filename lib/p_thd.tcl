package provide scuvi::p_thd 0.1
package require scuvi::sizes
package require scuvi::netlist
package require scuvi::ngspice
package require scuvi::options
package require scuvi::corners
package require scuvi::check
package require scuvi::cells

namespace eval ::scuvi::p_thd {
    namespace export main run triple doubled instances deck job execute report
    variable processes 2
    variable common_mode 0.3
    variable variants {clean doubled}
    variable figures {thd_pct i3_ua i3_deviation_pct}
    variable cell vi_cell_p
    variable models {pfet_01v8 pfet_01v8_lvt}
    # the bench's loop must hold M3 this close to IC_P, in percent, for the THD to be the triple's
    variable loop_tolerance_pct 1.0
}

# The connections of M1, M2 and M3 as the topology of vi_cell_p gives them.
proc ::scuvi::p_thd::nets {} {
    variable cell
    set devices [::scuvi::cells::devices $cell]
    return [dict create M1 [dict get $devices M1] M2 [dict get $devices M2] M3 [dict get $devices M3]]
}

# The sizes of M1, M2 and M3 of vi_cell_p, as device -> {model w l fingers}.
proc ::scuvi::p_thd::triple {sizes} {
    variable cell
    variable models
    set nets [nets]
    if {![dict exists $sizes $cell]} {
        error "p_thd: the sizes hold no cell $cell"
    }
    set found [dict create]
    foreach device [dict keys $nets] {
        if {![dict exists $sizes $cell $device]} {
            error "p_thd: the sizes of $cell lack device $device"
        }
        set size [dict get $sizes $cell $device]
        foreach key {model w l fingers} {
            if {![dict exists $size $key]} {
                error "p_thd: $device of $cell lacks $key"
            }
        }
        if {[dict get $size model] ni $models} {
            error "p_thd: $device of $cell is [dict get $size model], not a PMOS of the kit ([join $models {, }])"
        }
        dict set found $device $size
    }
    return $found
}

# The triple with the finger count of M3 doubled, as the fault reference_doubled plants it in the N cell.
proc ::scuvi::p_thd::doubled {triple} {
    set fingers [dict get $triple M3 fingers]
    dict set triple M3 fingers [expr {2 * $fingers}]
    return $triple
}

# The instance lines of the triple, written as lib/netlist.tcl writes them.
proc ::scuvi::p_thd::instances {triple} {
    variable cell
    set nets [nets]
    set lines {}
    dict for {device connections} $nets {
        set size [dict get $triple $device]
        if {[catch {::scuvi::netlist::parameters $size} parameters]} {
            error "p_thd: $parameters (device $device of $cell)"
        }
        set line "X$device [join $connections] sky130_fd_pr__[dict get $size model]"
        foreach {key value} $parameters {
            append line " $key=$value"
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# The THD bench around the instance lines at one corner. Its vdd, vcm and IC_P come as parameters of the run.
proc ::scuvi::p_thd::deck {bench corner variant instances} {
    set label "[dict get $corner name], [expr {$variant eq "clean" ? "as sized" : "M3 doubled"}]"
    return [::scuvi::check::around $bench $label "lib/p_thd.tcl from benches/p_triple_thd.sp" $corner $instances]
}

# One batch job: the deck at path, run in folder at the corner's vdd.
proc ::scuvi::p_thd::job {root corner path folder ic_p} {
    variable common_mode
    variable figures
    return [list $path $folder -figures [join [lmap figure $figures {list $figure 1}]] -root $root \
        -params [list vdd [dict get $corner vdd] vcm $common_mode ic_p $ic_p]]
}

# Runs the jobs and returns key -> figures, one key per job.
proc ::scuvi::p_thd::execute {jobs keys} {
    variable processes
    variable figures
    if {[llength $jobs] != [llength $keys]} {
        error "p_thd: [llength $jobs] jobs but [llength $keys] keys"
    }
    set results [dict create]
    foreach key $keys result [::scuvi::ngspice::batch $jobs $processes] {
        foreach figure $figures {
            dict set results {*}$key $figure [lindex [dict get $result figures $figure] 0]
        }
    }
    return $results
}

proc ::scuvi::p_thd::check_current {ic_p} {
    if {![::scuvi::ngspice::is_number $ic_p] || $ic_p <= 0 || $ic_p >= 1e-3} {
        error "p_thd: IC_P = $ic_p is not a bias current in A between 0 and 1 mA"
    }
}

# THD of the P triple at every corner, as sized and with M3 doubled.
# Returns corner -> variant -> {thd_pct i3_ua i3_deviation_pct}.
proc ::scuvi::p_thd::run {root sizes ic_p {folder {}}} {
    variable variants
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "p_thd: PDK_ROOT is not set"
    }
    check_current $ic_p
    set triple [triple $sizes]
    set lines [dict create \
        clean [instances $triple] \
        doubled [instances [doubled $triple]]]
    set corners [::scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
    set bench [file join $root benches p_triple_thd.sp]
    if {$folder eq ""} {
        set folder [file join $root build p_thd thd]
    }

    # decks
    set deck [list ::apply {{bench lines corner variant} {
        ::scuvi::p_thd::deck $bench $corner $variant [dict get $lines $variant]
    }} $bench $lines]
    set job [list ::apply {{root ic_p corner path run} {
        ::scuvi::p_thd::job $root $corner $path $run $ic_p
    }} $root $ic_p]
    lassign [::scuvi::check::corner_decks $corners $variants $folder $deck $job] jobs keys

    return [execute $jobs $keys]
}

proc ::scuvi::p_thd::percent {value} {
    return [format %.3f $value]
}

proc ::scuvi::p_thd::microamps {value} {
    return [format %.3f $value]
}

proc ::scuvi::p_thd::describe {size} {
    set width [::scuvi::netlist::number [::scuvi::sizes::width $size]]
    return "a [dict get $size model] of [dict get $size fingers] fingers [dict get $size w] um wide and [dict get $size l] um long, $width um wide in all"
}

# The sizes of the triple in words, once when the three devices are equal.
proc ::scuvi::p_thd::describe_triple {triple} {
    set sizes [lsort -unique [lmap device {M1 M2 M3} {describe [dict get $triple $device]}]]
    if {[llength $sizes] == 1} {
        return "each [lindex $sizes 0]"
    }
    return [join [lmap device {M1 M2 M3} {string cat "$device " [describe [dict get $triple $device]]}] {, }]
}

# The report of one run. Every corner must have both variants with every figure, and the
# loop must have held M3 at IC_P in every run.
proc ::scuvi::p_thd::report {results corners triple ic_p shown} {
    variable common_mode
    variable variants
    variable figures
    variable loop_tolerance_pct

    # results in the order of the table
    set ordered [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach variant $variants {
            foreach figure $figures {
                if {![dict exists $results $name $variant $figure]} {
                    error "p_thd: the $variant run at $name has no $figure"
                }
                set value [dict get $results $name $variant $figure]
                if {![::scuvi::ngspice::is_number $value]} {
                    error "p_thd: $figure of the $variant run at $name is $value, which is not a number"
                }
                dict set ordered $name $variant $figure $value
            }
            set deviation [dict get $ordered $name $variant i3_deviation_pct]
            if {$deviation > $loop_tolerance_pct} {
                error "p_thd: the ideal loop of the $variant run at $name left M3 [percent $deviation] % from IC_P,\
                    more than $loop_tolerance_pct %, so its THD is not the triple's"
            }
        }
    }
    foreach name [dict keys $results] {
        if {![dict exists $ordered $name]} {
            error "p_thd: result for $name, which is not a corner of the specification"
        }
    }

    set rows {}
    set passed {}
    set failed {}
    set largest {}
    set doubled_range {}
    set deviation 0
    foreach corner $corners {
        set name [dict get $corner name]
        set clean [dict get $ordered $name clean thd_pct]
        set doubled [dict get $ordered $name doubled thd_pct]
        if {$clean < 1.0} {
            lappend passed $name
        } else {
            lappend failed $name
        }
        if {$largest eq "" || $clean > [lindex $largest 1]} {
            set largest [list $name $clean]
        }
        if {$doubled_range eq ""} {
            set doubled_range [list $doubled $doubled]
        } else {
            set doubled_range [list [expr {min([lindex $doubled_range 0], $doubled)}] [expr {max([lindex $doubled_range 1], $doubled)}]]
        }
        foreach variant $variants {
            set deviation [expr {max($deviation, [dict get $ordered $name $variant i3_deviation_pct])}]
        }
        lappend rows "| $name | [::scuvi::corners::effect [dict get $corner process]] | [dict get $corner temp]\
            | [percent $clean] | [percent $doubled]\
            | [microamps [dict get $ordered $name clean i3_ua]] | [microamps [dict get $ordered $name doubled i3_ua]] |"
    }
    set count [llength $corners]
    set current [::scuvi::netlist::number [expr {$ic_p * 1e6}]]
    set doubled_triple [doubled $triple]

    set text "Generated by lib/p_thd.tcl from $shown.\n\n"
    append text "# THD of the P cell's input triple\n\n"
    append text "The tool runs this estimate while it sizes the P triple, before the loop devices, so it takes the input triple of vi_cell_p alone, with ideal drain nodes and an ideal tail loop. The drawn P cell is judged by its own THD bench in the sign-off run. "
    append text "At vcm = $common_mode V only the P cell carries the signal. "
    append text "The distortion of the P-side sensing inputs and of the drawn tail loop is not included.\n\n"
    append text "## Method\n\n"
    append text "The bench benches/p_triple_thd.sp was written around M1, M2 and M3 of vi_cell_p from $shown "
    append text "([describe_triple $triple]), once as sized and once with M3 at [dict get $doubled_triple M3 fingers] fingers, "
    append text "at each of the $count corners of the specification, and the [expr {2 * $count}] decks were run in ngspice. "
    append text "The wells of the triple are tied to [expr {[::scuvi::cells::p_well] eq "source" ? "their common source" : "vdd"}], as in vi_cell_p. "
    append text "Ideal sources hold the drains of M1 and M2 at 0.15 V, the highest level that the P-side sensing inputs may hold, and the drain of M3 at 0.1 V. "
    append text "An ideal loop sets a current source from vdd into the common source through a behavioural integrator of the M3 current error, so that M3 carries IC_P = $current uA. "
    append text "The input is a 0.4 Vpp differential sine at 10 kHz about vcm = $common_mode V. "
    append text "THD is computed from the difference of the two drain currents over ten periods after two settling periods, at 256 steps a period, from harmonics 2 to 10, as in the N cell's bench.\n\n"
    append text "## Results\n\n"
    append text "| Corner | Process | Temperature (C) | THD as sized (%) | THD with M3 doubled (%) | M3 current as sized (uA) | M3 current with M3 doubled (uA) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    append text [join $rows \n] \n\n
    append text "The M3 currents are averages over the THD window. "
    append text "At every time point of every run M3 stayed within [percent $deviation] % of IC_P, so the loop held the reference current. "
    if {[llength $failed] == 0} {
        append text "As sized, the THD is under 1 % at all $count corners. "
    } elseif {[llength $passed] == 0} {
        append text "As sized, the THD is at or over 1 % at all $count corners. "
    } else {
        append text "As sized, the THD is under 1 % at [llength $passed] of the $count corners and at or over it at [join $failed {, }]. "
    }
    append text "The largest THD as sized is [percent [lindex $largest 1]] % at [lindex $largest 0]. "
    append text "With M3 doubled the THD lies between [percent [lindex $doubled_range 0]] and [percent [lindex $doubled_range 1]] %.\n"
    return $text
}

proc ::scuvi::p_thd::main {root args} {
    set usage "usage: p_thd ?--sizes FILE? ?--ic-p AMPERES? ?--report FILE? ?--folder DIR?"
    set defaults [dict create \
        --sizes [file join $root design vi_converter.sizes] \
        --ic-p 3e-6 \
        --report [file join $root doc reports p_triple_thd.md] \
        --folder [file join $root build p_thd thd]]
    if {[catch {::scuvi::options::parse p_thd $defaults $args} options]} {
        error "$options; $usage"
    }
    set sizes_path [dict get $options --sizes]
    set ic_p [dict get $options --ic-p]
    check_current $ic_p
    set sizes [::scuvi::sizes::read $sizes_path]
    set shown [::scuvi::netlist::relative $root $sizes_path]
    set corners [::scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]

    set start [clock milliseconds]
    set results [run $root $sizes $ic_p [dict get $options --folder]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set report [dict get $options --report]
    ::scuvi::netlist::write $report [report $results $corners [triple $sizes] $ic_p $shown]
    set runs 0
    dict for {name values} $results {
        incr runs [dict size $values]
    }
    puts "p_thd: $runs ngspice runs in [format %.1f $seconds] s, report in [::scuvi::netlist::relative $root $report]"
    return $report
}

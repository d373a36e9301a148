package provide scuvi::check 0.1
package require scuvi::sizes
package require scuvi::cells
package require scuvi::netlist
package require scuvi::ngspice

namespace eval ::scuvi::check {
    namespace export main corners doubled thd_deck thd_report extreme
    variable processes 3
    variable common_mode 1.5
    variable variants {clean doubled}
    # In this kit sf makes the NMOS faster and the PMOS slower than typical, and fs the reverse.
    variable effects {
        tt "typical"
        ss "NMOS and PMOS slow"
        ff "NMOS and PMOS fast"
        sf "NMOS fast, PMOS slow"
        fs "NMOS slow, PMOS fast"
    }
}

proc ::scuvi::check::main {root args} {
    set usage "usage: scuvi check thd ?--sizes FILE? ?--report FILE?"
    if {[llength $args] < 1 || [lindex $args 0] ne "thd"} {
        error $usage
    }
    set options [dict create \
        --sizes [file join $root design vi_converter.sizes] \
        --report [file join $root doc reports n_cell_thd.md]]
    set rest [lrange $args 1 end]
    if {[llength $rest] % 2} {
        error $usage
    }
    foreach {key value} $rest {
        if {![dict exists $options $key]} {
            error "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    return [thd $root [dict get $options --sizes] [dict get $options --report]]
}

# THD of vi_cell_n at every corner, as sized and with the fingers of M3 doubled.
proc ::scuvi::check::thd {root sizes_path report_path} {
    variable processes
    variable common_mode
    variable variants
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "check thd: PDK_ROOT is not set"
    }
    set sizes [::scuvi::sizes::read $sizes_path]
    ::scuvi::cells::check_sizes vi_cell_n $sizes
    set netlists [dict create \
        clean [::scuvi::netlist::subckt $sizes vi_cell_n] \
        doubled [::scuvi::netlist::subckt [doubled $sizes] vi_cell_n]]
    set corners [corners [file join $root signoff vi_converter.limits.toml]]
    set bench [file join $root benches vi_cell_n_thd.sp]
    set folder [file join $root build check thd]
    set shown [relative $root $sizes_path]

    # decks
    file mkdir $folder
    set jobs {}
    set keys {}
    foreach corner $corners {
        foreach variant $variants {
            set name [dict get $corner name]_$variant
            set path [file join $folder $name.sp]
            set channel [open $path w]
            puts -nonewline $channel [thd_deck $bench $corner $variant [dict get $netlists $variant] $shown]
            close $channel
            lappend jobs [list $path $folder -figures {thd_pct 1} -root $root \
                -params [list vdd [dict get $corner vdd] vcm $common_mode]]
            lappend keys [list [dict get $corner name] $variant]
        }
    }

    # runs
    set results [dict create]
    foreach key $keys result [::scuvi::ngspice::batch $jobs $processes] {
        dict set results {*}$key [lindex [dict get $result figures thd_pct] 0]
    }

    set text [thd_report $results $corners $shown]
    file mkdir [file dirname $report_path]
    set channel [open $report_path w]
    puts -nonewline $channel $text
    close $channel
    return $report_path
}

# The sizes with the finger count of M3 in vi_cell_n doubled, as the fault reference_doubled plants it.
proc ::scuvi::check::doubled {sizes} {
    set fingers [dict get $sizes vi_cell_n M3 fingers]
    dict set sizes vi_cell_n M3 fingers [expr {2 * $fingers}]
    return $sizes
}

# The corners of a limits file in file order, each a dict of name, process, vdd and temp.
proc ::scuvi::check::corners {path} {
    variable effects
    if {![file readable $path]} {
        error "check: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line -> key quoted bare]} {
            error "check: $path line $number: cannot read $line"
        }
        dict set corner $key [expr {$quoted ne "" ? $quoted : $bare}]
    }
    if {$inside} {
        lappend found $corner
    }

    foreach corner $found {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "check: a corner of $path lacks $key"
            }
        }
        if {![dict exists $effects [dict get $corner process]]} {
            error "check: corner [dict get $corner name] has the unknown process [dict get $corner process]"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "check: corner [dict get $corner name] has $key = [dict get $corner $key], which is not a number"
            }
        }
    }
    if {[llength $found] == 0} {
        error "check: $path holds no corner"
    }
    return $found
}

# The THD bench around one netlist at one corner. Its vcm and vdd come as parameters of the run.
proc ::scuvi::check::thd_deck {bench corner variant netlist shown} {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    set title "[lindex $lines 0], [dict get $corner name], [expr {$variant eq "clean" ? "as sized" : "M3 doubled"}]"
    set deck [list $title \
        "* generated by lib/check.tcl (bin/scuvi check thd) from benches/vi_cell_n_thd.sp and $shown" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        [string trimright $netlist]]
    return "[join [concat $deck [lrange $lines 1 end]] \n]\n"
}

# The corner and value of the largest or smallest THD of one variant.
proc ::scuvi::check::extreme {results variant which} {
    if {$which ni {largest smallest}} {
        error "check: pick the largest or the smallest, not $which"
    }
    set best {}
    dict for {corner values} $results {
        set value [dict get $values $variant]
        if {$best eq "" || ($which eq "largest" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    if {$best eq ""} {
        error "check: no result to pick from"
    }
    return $best
}

proc ::scuvi::check::percent {value} {
    return [format %.3f $value]
}

# The report of the R6 run. Every corner must have a clean and a doubled THD.
proc ::scuvi::check::thd_report {results corners shown} {
    variable effects
    variable common_mode
    variable variants

    set ordered [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach variant $variants {
            if {![dict exists $results $name $variant]} {
                error "check: the $variant THD run at $name has no result"
            }
            set value [dict get $results $name $variant]
            if {![::scuvi::ngspice::is_number $value]} {
                error "check: the $variant THD at $name is $value, which is not a number"
            }
            dict set ordered $name $variant $value
        }
    }
    foreach name [dict keys $results] {
        if {![dict exists $ordered $name]} {
            error "check: result for $name, which is not a corner of the specification"
        }
    }

    set caught {}
    set missed {}
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set clean [dict get $ordered $name clean]
        set doubled [dict get $ordered $name doubled]
        if {$doubled > 1.0} {
            lappend caught $name
            set reaches yes
        } else {
            lappend missed $name
            set reaches no
        }
        lappend rows "| $name | [dict get $effects [dict get $corner process]] | [dict get $corner temp] | [percent $clean] | [percent $doubled] | $reaches |"
    }
    lassign [extreme $ordered clean largest] clean_corner clean_value
    lassign [extreme $ordered doubled smallest] doubled_corner doubled_value
    set count [llength $corners]

    set text "Generated by lib/check.tcl (bin/scuvi check thd) from $shown.\n\n"
    append text "# THD of the N cell with the reference device doubled\n\n"
    append text "The fault reference_doubled gives M3 of vi_cell_n twice its fingers. The loop still holds M3 at IC, so by the square law M1 and M2 stand near IC/2 each, and the narrower linear range raises the distortion. "
    append text "At vcm = $common_mode V only the N cell carries the signal, so the THD of the cell there shows whether the thd row of the specification can catch the fault. "
    append text "The row allows at most 1 %, so the fault is caught at a corner where the doubled THD is over 1 %.\n\n"
    append text "## Method\n\n"
    set command "bin/scuvi check thd"
    if {$shown ne "design/vi_converter.sizes"} {
        append command " --sizes $shown"
    }
    append text "The command `$command` wrote the cell's THD bench (benches/vi_cell_n_thd.sp) at vcm = $common_mode V around the schematic netlist of vi_cell_n from $shown, "
    append text "once as sized and once with the finger count of M3 doubled, at each of the $count corners of the specification, and ran the [expr {2 * $count}] decks in ngspice. "
    append text "The input is a 0.4 Vpp differential sine at 10 kHz, out1 and out2 are held at 1.6 V by ideal sources, and an ideal source pulls IC = 4 uA out of ibias. "
    append text "THD is computed from the difference of the two output currents over ten periods after two settling periods, at 256 steps a period, from harmonics 2 to 10.\n\n"
    append text "## Results\n\n"
    append text "| Corner | Process | Temperature (C) | THD as sized (%) | THD with M3 doubled (%) | Doubled over 1 % |\n"
    append text "|---|---|---|---|---|---|\n"
    append text [join $rows \n] \n\n
    if {[llength $missed] == 0} {
        append text "The doubled M3 is over 1 % at all $count corners. "
    } elseif {[llength $caught] == 0} {
        append text "The doubled M3 stays at or under 1 % at all $count corners, so the thd row does not catch the fault. "
    } else {
        append text "The doubled M3 is over 1 % at [llength $caught] of the $count corners ([join $caught {, }]) and at or under it at [join $missed {, }]. "
    }
    append text "The smallest doubled THD is [percent $doubled_value] % at $doubled_corner, and the largest THD as sized is [percent $clean_value] % at $clean_corner.\n"
    return $text
}

# A path inside the project, named relative to its root.
proc ::scuvi::check::relative {root path} {
    set parts [file split [file normalize $path]]
    set base [file split [file normalize $root]]
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base]} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file normalize $path]
}

package provide scuvi::check 0.1
package require scuvi::sizes
package require scuvi::cells
package require scuvi::netlist
package require scuvi::ngspice
package require scuvi::options
package require scuvi::corners
package require scuvi::tables

namespace eval ::scuvi::check {
    namespace export main thd_runs corner_decks doubled around thd_deck thd_report extreme \
        loop_bias loop_netlists loop_deck loop_runs loop_report weakest
    # ngspice runs at once, set by main
    variable processes 2
    variable common_mode 1.5
    variable variants {clean doubled}
    variable loop_common_modes {0.8 1.2 1.65}
    variable loop_variants {sized without_m16}
    variable loop_figures {dc_gain_db unity_mhz margin_deg}
    # IC that the loop decks pull out of pgate, the nominal IC_N of the bias file, set by main
    variable ic {}
    # line currents of the loop decks from the bias file, set by loop_bias
    variable loop_current {}
    variable sense_current {}
}

proc ::scuvi::check::main {root args} {
    variable processes
    set usage "usage: scuvi check thd|loop ?--sizes FILE? ?--bias FILE? ?--report FILE? ?--processes N?"
    set check [lindex $args 0]
    if {$check ni {thd loop}} {
        error $usage
    }
    set rest [lrange $args 1 end]
    if {[llength $rest] % 2} {
        error $usage
    }
    set defaults [dict create \
        --sizes [file join $root design vi_converter.sizes] \
        --bias [file join $root design vi_converter.bias] \
        --report [file join $root doc reports n_cell_$check.md] \
        --processes 2]
    if {[catch {::scuvi::options::parse check $defaults $rest} options]} {
        error "$options; $usage"
    }
    set processes [::scuvi::options::count check --processes [dict get $options --processes]]
    package require scuvi::size
    variable ic [dict get [::scuvi::size::bias [dict get $options --bias]] ic_n]
    if {$check eq "loop"} {
        loop_bias [dict get $options --bias]
    }
    return [$check $root [dict get $options --sizes] [dict get $options --report]]
}

# THD of vi_cell_n at every corner, as sized and with the fingers of M3 doubled.
proc ::scuvi::check::thd {root sizes_path report_path {folder {}}} {
    set sizes [::scuvi::sizes::read $sizes_path]
    set shown [::scuvi::netlist::relative $root $sizes_path]
    set corners [::scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
    set results [thd_runs $root $sizes $shown $folder]
    ::scuvi::netlist::write $report_path [thd_report $results $corners $shown]
    return $report_path
}

# The THD runs of the check, as corner -> variant -> thd_pct.
proc ::scuvi::check::thd_runs {root sizes shown {folder {}}} {
    variable processes
    variable common_mode
    variable variants
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "check thd: PDK_ROOT is not set"
    }
    ::scuvi::cells::check_sizes vi_cell_n $sizes
    set lines [::scuvi::netlist::subckt $sizes bias_lines]
    set netlists [dict create \
        clean "[::scuvi::netlist::subckt $sizes vi_cell_n]$lines" \
        doubled "[::scuvi::netlist::subckt [doubled $sizes] vi_cell_n]$lines"]
    set corners [::scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
    set bench [file join $root benches vi_cell_n_thd.sp]
    if {$folder eq ""} {
        set folder [file join $root build check thd]
    }

    # decks
    set deck [list ::apply {{bench netlists shown corner variant} {
        ::scuvi::check::thd_deck $bench $corner $variant [dict get $netlists $variant] $shown
    }} $bench $netlists $shown]
    set job [list ::apply {{root common_mode corner path run} {
        list $path $run -figures {thd_pct 1} -root $root -params [list vdd [dict get $corner vdd] vcm $common_mode]
    }} $root $common_mode]
    lassign [corner_decks $corners $variants $folder $deck $job] jobs keys

    # runs
    set results [dict create]
    foreach key $keys result [::scuvi::ngspice::batch $jobs $processes] {
        dict set results {*}$key [lindex [dict get $result figures thd_pct] 0]
    }
    return $results
}

# Writes one deck for every corner and variant, each in a run folder of its own, and returns
# {jobs keys} with keys {corner variant}. deck and job are command prefixes, called with the
# corner and variant, and with the corner, the deck's path and its run folder.
proc ::scuvi::check::corner_decks {corners variants folder deck job} {
    set jobs {}
    set keys {}
    foreach corner $corners {
        foreach variant $variants {
            set name [dict get $corner name]_$variant
            set run [file join $folder $name]
            set path [file join $run $name.sp]
            ::scuvi::netlist::write $path [{*}$deck $corner $variant]
            lappend jobs [{*}$job $corner $path $run]
            lappend keys [list [dict get $corner name] $variant]
        }
    }
    return [list $jobs $keys]
}

# The sizes with the finger count of M3 in vi_cell_n doubled, as the fault reference_doubled plants it.
proc ::scuvi::check::doubled {sizes} {
    set fingers [dict get $sizes vi_cell_n M3 fingers]
    dict set sizes vi_cell_n M3 fingers [expr {2 * $fingers}]
    return $sizes
}

# A bench deck around one netlist at one corner: the bench's title with the label added,
# the generated-by line, the corner's models, the netlist and the rest of the bench.
proc ::scuvi::check::around {bench label generated corner netlist} {
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    set deck [concat [list "[lindex $lines 0], $label" "* generated by $generated"] \
        [::scuvi::tables::models $corner] [list [string trimright $netlist]] [lrange $lines 1 end]]
    return "[join $deck \n]\n"
}

# The THD bench around one netlist at one corner. Its vcm and vdd come as parameters of the run.
proc ::scuvi::check::thd_deck {bench corner variant netlist shown} {
    set label "[dict get $corner name], [expr {$variant eq "clean" ? "as sized" : "M3 doubled"}]"
    return [around $bench $label \
        "lib/check.tcl (bin/scuvi check thd) from benches/vi_cell_n_thd.sp and $shown" $corner $netlist]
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
        lappend rows "| $name | [::scuvi::corners::effect [dict get $corner process]] | [dict get $corner temp] | [percent $clean] | [percent $doubled] | $reaches |"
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
    append text "The input is a 0.4 Vpp differential sine at 10 kHz, out1 and out2 are held at 1.6 V by ideal sources, and an ideal source pulls IC = [format %g [expr {$::scuvi::check::ic * 1e6}]] uA out of the gate line pgate, whose diode is M1 and M2 of bias_lines, the nominal IC_N of the sizing. Two more set the loop's lines cgr and nl at the bench's 0.5 uA. "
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

# Sets the line currents of the loop decks from a bias file. The decks pull loop_n out of the
# cgr diode and push sense_n into the nl diode M9, which has the size of M14.
proc ::scuvi::check::loop_bias {path} {
    variable loop_current
    variable sense_current
    set bias [::scuvi::sizes::dict_file check $path bias]
    foreach key {loop_n sense_n} {
        if {![dict exists $bias $key]} {
            error "check loop: $path lacks $key"
        }
        set value [dict get $bias $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "check loop: $key of $path is $value, which is not a positive current"
        }
    }
    set loop_current [dict get $bias loop_n]
    set sense_current [dict get $bias sense_n]
}

# Loop gain of the tail loop of vi_cell_n at every corner and common mode, as sized and without M16.
proc ::scuvi::check::loop {root sizes_path report_path {folder {}}} {
    variable loop_common_modes
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "check loop: PDK_ROOT is not set"
    }
    set sizes [::scuvi::sizes::read $sizes_path]
    set netlists [loop_netlists $sizes]
    set corners [::scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
    if {$folder eq ""} {
        set folder [file join $root build check loop]
    }
    set shown [::scuvi::netlist::relative $root $sizes_path]
    set results [loop_runs $root $netlists $corners $loop_common_modes $folder $shown]
    ::scuvi::netlist::write $report_path [loop_report $results $corners $loop_common_modes $shown]
    return $report_path
}

# The schematic netlist of vi_cell_n as sized and with its XM16 line removed, each with the
# netlist of bias_lines, whose diodes set the lines pgate, cgr and nl.
proc ::scuvi::check::loop_netlists {sizes} {
    ::scuvi::cells::check_sizes vi_cell_n $sizes
    set netlist [::scuvi::netlist::subckt $sizes vi_cell_n]
    set lines [::scuvi::netlist::subckt $sizes bias_lines]
    return [dict create sized [list $netlist $lines] without_m16 [list [without $netlist M16] $lines]]
}

# The one line of a netlist that places device X<device>, as its index in lines.
proc ::scuvi::check::instance_line {lines device} {
    set found [lsearch -all -regexp $lines "^X${device}\\s"]
    if {[llength $found] != 1} {
        error "check: the netlist holds [llength $found] X$device lines, not one"
    }
    return [lindex $found 0]
}

proc ::scuvi::check::without {netlist device} {
    set lines [split $netlist \n]
    set index [instance_line $lines $device]
    return [join [lreplace $lines $index $index] \n]
}

# The subcircuit with the gate of M7 moved to y_broken, where the loop is broken. The inductor
# holds y_broken at y for the operating point and the capacitor brings the test signal in.
# y is the high-impedance node of the loop, so the gate capacitance of M7 is part of its
# dominant load, and a copy of M7 with its drain on a source that follows s keeps it there.
proc ::scuvi::check::broken {netlist} {
    set lines [split [string trimright $netlist \n] \n]
    set index [instance_line $lines M7]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lassign $words -> drain gate source
    if {$gate ne "y"} {
        error "check: XM7 has its gate on $gate, not y"
    }
    set ends [lsearch -all -exact $lines .ends]
    if {[llength $ends] != 1} {
        error "check: the netlist holds [llength $ends] .ends lines, not one"
    }
    lset lines $index [join [lreplace $words 2 2 y_broken]]
    set added [list \
        "* loop break at the gate of M7" \
        "lbreak y y_broken 1G" \
        "cbreak y_broken inject 1" \
        "vinject inject $source dc 0 ac 1" \
        "* gate load of M7 on y" \
        [join [lreplace $words 0 2 XM7load ${drain}_copy y]] \
        "ecopy ${drain}_copy $source $drain $source 1"]
    set ends [lindex $ends 0]
    return "[join [concat [lrange $lines 0 $ends-1] $added [lrange $lines $ends end]] \n]\n"
}

proc ::scuvi::check::volts {value} {
    return [string map {. v} [format %.2f $value]]
}

# The currents of the lines pgate, cgr and nl in the loop decks, as {ic loop sense}.
proc ::scuvi::check::line_currents {} {
    variable ic
    variable loop_current
    variable sense_current
    if {![string is double -strict $ic] || $ic <= 0} {
        error "check loop: no nominal IC to pull out of pgate; set ::scuvi::check::ic from the bias file"
    }
    if {![string is double -strict $loop_current] || $loop_current <= 0} {
        error "check loop: no loop current to pull out of cgr; set ::scuvi::check::loop_current from the bias file"
    }
    if {![string is double -strict $sense_current] || $sense_current <= 0} {
        error "check loop: no sense current to push into nl; set ::scuvi::check::sense_current from the bias file"
    }
    return [list $ic $loop_current $sense_current]
}

# The loop deck around one netlist at one corner and common mode.
proc ::scuvi::check::loop_deck {corner common_mode variant netlists shown} {
    lassign $netlists netlist lines
    set dut [broken $netlist]
    lassign [line_currents] ic loop_current sense_current
    set label [dict get {sized "as sized" without_m16 "without M16"} $variant]
    set deck [list \
        "vi_cell_n tail loop gain at the gate of M7, [dict get $corner name], vcm = $common_mode V, $label" \
        "* generated by lib/check.tcl (bin/scuvi check loop) from $shown" \
        {*}[::scuvi::tables::models $corner] \
        [string trimright $dut] \
        [string trimright $lines] \
        ".param vdd = [dict get $corner vdd]" \
        ".param vcm = $common_mode" \
        "" \
        "vdd vdd 0 {vdd}" \
        "vcm vcm 0 {vcm}" \
        "vo1 out1 0 1.6" \
        "vo2 out2 0 1.6" \
        "ipgate pgate 0 [format %g $ic]" \
        "icgr cgr 0 [format %g $loop_current]" \
        "inl vdd nl [format %g $sense_current]" \
        "xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines" \
        "xdut vdd 0 vcm vcm vcm out1 out2 pgate cgr nl vi_cell_n" \
        "" \
        ".control" \
        "ac dec 20 1k 10g" \
        "let loop_gain = -v(xdut.y)/v(xdut.y_broken)" \
        "source \$ROOT/benches/loop.ctl" \
        ".endc" \
        ".end"]
    return "[join $deck \n]\n"
}

# Runs the loop decks, one run folder each, and returns variant -> corner -> vcm -> figures.
proc ::scuvi::check::loop_runs {root netlists corners common_modes folder shown} {
    variable processes
    variable loop_figures
    set jobs {}
    set keys {}
    dict for {variant netlist} $netlists {
        foreach corner $corners {
            foreach common_mode $common_modes {
                set name [dict get $corner name]_[volts $common_mode]_$variant
                set run [file join $folder $name]
                set path [file join $run $name.sp]
                ::scuvi::netlist::write $path [loop_deck $corner $common_mode $variant $netlist $shown]
                lappend jobs [list $path $run -figures [join [lmap figure $loop_figures {list $figure 1}]] -root $root]
                lappend keys [list $variant [dict get $corner name] $common_mode]
            }
        }
    }
    set results [dict create]
    foreach key $keys result [::scuvi::ngspice::batch $jobs $processes] {
        foreach figure $loop_figures {
            dict set results {*}$key $figure [lindex [dict get $result figures $figure] 0]
        }
    }
    return $results
}

# The corner, vcm and value of the smallest phase margin of one variant.
proc ::scuvi::check::weakest {results variant} {
    set found {}
    dict for {corner values} [dict get $results $variant] {
        dict for {common_mode figures} $values {
            set margin [dict get $figures margin_deg]
            if {$found eq "" || $margin < [lindex $found 2]} {
                set found [list $corner $common_mode $margin]
            }
        }
    }
    if {$found eq ""} {
        error "check: no loop result to pick from"
    }
    return $found
}

proc ::scuvi::check::tenths {value} {
    return [format %.1f $value]
}

proc ::scuvi::check::microamperes {value} {
    return [format %g [expr {$value * 1e6}]]
}

# The report of the loop run. Every variant, corner and vcm must have all three figures.
proc ::scuvi::check::loop_report {results corners common_modes shown} {
    variable loop_variants
    variable loop_figures

    # results in the order of the table
    set ordered [dict create]
    foreach variant $loop_variants {
        foreach corner $corners {
            set name [dict get $corner name]
            foreach common_mode $common_modes {
                foreach figure $loop_figures {
                    if {![dict exists $results $variant $name $common_mode $figure]} {
                        error "check: the $variant loop run at $name, vcm = $common_mode V has no $figure"
                    }
                    set value [dict get $results $variant $name $common_mode $figure]
                    if {![::scuvi::ngspice::is_number $value]} {
                        error "check: $figure of the $variant loop run at $name, vcm = $common_mode V is $value, which is not a number"
                    }
                    dict set ordered $variant $name $common_mode $figure $value
                }
            }
        }
    }
    dict for {variant values} $results {
        if {![dict exists $ordered $variant]} {
            error "check: result for the variant $variant, which the loop check does not run"
        }
        dict for {name by_common_mode} $values {
            if {![dict exists $ordered $variant $name]} {
                error "check: result for $name, which is not a corner of the specification"
            }
            foreach common_mode [dict keys $by_common_mode] {
                if {![dict exists $ordered $variant $name $common_mode]} {
                    error "check: result for vcm = $common_mode V, which the loop check does not run"
                }
            }
        }
    }

    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach common_mode $common_modes {
            set sized [dict get $ordered sized $name $common_mode]
            lappend rows "| $name | [::scuvi::corners::effect [dict get $corner process]] | [dict get $corner temp] | $common_mode\
                | [tenths [dict get $sized dc_gain_db]] | [tenths [dict get $sized unity_mhz]]\
                | [tenths [dict get $sized margin_deg]]\
                | [tenths [dict get $ordered without_m16 $name $common_mode margin_deg]] |"
        }
    }
    lassign [weakest $ordered sized] sized_corner sized_common_mode sized_margin
    lassign [weakest $ordered without_m16] bare_corner bare_common_mode bare_margin
    set count [llength $corners]
    set runs [expr {[llength $loop_variants] * $count * [llength $common_modes]}]
    lassign [line_currents] ic loop_current sense_current
    set listed "[join [lrange $common_modes 0 end-1] {, }] and [lindex $common_modes end]"
    if {[llength $common_modes] == 1} {
        set listed [lindex $common_modes 0]
    }

    set text "Generated by lib/check.tcl (bin/scuvi check loop) from $shown.\n\n"
    append text "# Tail loop of the N cell\n\n"
    append text "In vi_cell_n the reference device M3 compares its drain current with the current that M5 delivers from the gate line pgate less the loop current. "
    append text "The common-gate device M13, its gate on the line cgr, passes the difference to the node y, where the sink M14 on the line nl takes the loop current, and y drives the gate of the tail M7. "
    append text "The gate capacitor M16 at y compensates the loop. "
    append text "This report gives the gain and phase margin of that loop at each corner of the specification, as sized and with M16 removed.\n\n"
    append text "## Method\n\n"
    set command "bin/scuvi check loop"
    if {$shown ne "design/vi_converter.sizes"} {
        append command " --sizes $shown"
    }
    append text "The command `$command` wrote a deck around the schematic netlist of vi_cell_n from $shown at each of the $count corners of the specification and at vcm = $listed V, "
    append text "once as sized and once with the XM16 line removed, and ran the $runs decks in ngspice. "
    append text "Both inputs are at vcm, and out1 and out2 are held at 1.6 V by ideal sources. "
    append text "An ideal source pulls IC = [microamperes $ic] uA out of the gate line pgate, whose diode is M1 and M2 of bias_lines, the nominal IC_N of the sizing. "
    append text "A second pulls loop_n = [microamperes $loop_current] uA of the bias file out of cgr, whose diode is M10 of bias_lines, "
    append text "and a third pushes sense_n = [microamperes $sense_current] uA into nl, whose diode M9 has the size of M14.\n\n"
    append text "Each deck breaks the loop at the gate of M7, which moves to a new net y_broken. An inductor of 1 GH from y to y_broken keeps the operating point, and a 1 F capacitor from y_broken to an AC source of 1 V brings in the test signal. "
    append text "The node y meets only the drains of M13 and M14 and the gates of M7 and M16, so its impedance is high and it holds the dominant pole of the loop, with the gate capacitance of M7 as part of its load. A copy of M7 with its gate on y and its drain on a source that follows s keeps that load on y. "
    append text "The loop gain T = -v(y)/v(y_broken) is swept from 1 kHz to 10 GHz at 20 points a decade. A run fails unless T at 1 kHz is over unity with a phase within 30 degrees of zero, and unless |T| falls through unity within the sweep. "
    append text "The unity-gain frequency and the phase margin are interpolated in log frequency between the two points about the first fall through unity.\n\n"
    append text "## Results\n\n"
    append text "| Corner | Process | Temperature (C) | vcm (V) | DC loop gain (dB) | Unity-gain frequency (MHz) | Phase margin (degrees) | Phase margin without M16 (degrees) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    append text [join $rows \n] \n\n
    append text "The DC loop gain column gives |T| at 1 kHz. "
    append text "The smallest phase margin as sized is [tenths $sized_margin] degrees at $sized_corner and vcm = $sized_common_mode V. "
    append text "Without M16 the smallest phase margin is [tenths $bare_margin] degrees at $bare_corner and vcm = $bare_common_mode V, "
    append text "so M16 raises the smallest margin by [tenths [expr {[tenths $sized_margin] - [tenths $bare_margin]}]] degrees.\n"
    return $text
}

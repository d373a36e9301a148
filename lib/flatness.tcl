package provide scuvi::flatness 0.1
package require scuvi::size
package require scuvi::sizes
package require scuvi::cells
package require scuvi::headroom
package require scuvi::tables
package require scuvi::ngspice

namespace eval ::scuvi::flatness {
    namespace export copy_ratio paths predict ratio worst study compare section
    variable bench gm_flatness
    # the predicted path gm must meet the study's within this fraction at the compared corner
    variable tolerance 0.05
}

# The finger ratio of the selector's copy M4 to the shunt M1 of a sensing input.
proc ::scuvi::flatness::copy_ratio {sizes cell} {
    ::scuvi::cells::check_sizes $cell $sizes
    return [expr {double([dict get $sizes $cell M4 fingers]) / [dict get $sizes $cell M1 fingers]}]
}

# The gm of the N and P paths at one vcm from the tables of one corner, as {n p} in S: the cell's
# gm at its IC times its copy ratio and the output stage's gain. A path is off where its
# triple needs more gate drive than vcm leaves, or where its tail cannot carry three times
# its IC at the common source that the triple sets.
proc ::scuvi::flatness::paths {tables sizes bias vcm vdd} {
    set gain [dict get $bias gain]

    # N path
    set cell [::scuvi::cells::n_model $sizes]
    set m1 [dict get $cell M1]
    set ic_n [dict get $bias ic_n]
    set n off
    set least [::scuvi::headroom::n_tail_least $tables $cell $ic_n $vdd]
    if {$least ne ""} {
        set point [::scuvi::headroom::attempt {::scuvi::size::triple_point [dict get $tables [dict get $m1 model]] \
            [::scuvi::sizes::width $m1] [dict get $m1 l] $ic_n $vcm [expr {$vdd - $::scuvi::headroom::sense_n}]}]
        if {![dict exists $point off] && [dict get $point vs] >= $least} {
            set n [expr {[dict get $point gm_id] * $ic_n * [copy_ratio $sizes current_sense_n] * $gain}]
        }
    }

    # P path, worked down from vdd
    set triple [dict get $sizes vi_cell_p M1]
    set ic_p [dict get $bias ic_p]
    set p off
    set least [::scuvi::headroom::p_tail_least $tables [dict get $sizes vi_cell_p M7] $ic_p $vdd]
    if {$least ne ""} {
        set point [::scuvi::headroom::attempt {::scuvi::size::p_triple_point [dict get $tables [dict get $triple model]] \
            [::scuvi::sizes::width $triple] [dict get $triple l] $ic_p [expr {$vdd - $vcm}] \
            [expr {$vdd - $::scuvi::headroom::sense_p}]}]
        if {![dict exists $point off] && [dict get $point vs] >= $least} {
            set p [expr {[dict get $point gm_id] * $ic_p * [copy_ratio $sizes current_sense_p] * $gain}]
        }
    }
    return [list $n $p]
}

# The paths at every point of every corner, as corner name -> vcm -> {n p}.
proc ::scuvi::flatness::predict {corner_tables sizes bias points vdd} {
    set predicted [dict create]
    dict for {name tables} $corner_tables {
        foreach vcm $points {
            dict set predicted $name $vcm [paths $tables $sizes $bias $vcm $vdd]
        }
    }
    return $predicted
}

# The largest over the least gm of the paths that are on at the points of one corner. Where
# both are on, either may carry the signal, because the selectors follow the larger standing
# current, so both count.
proc ::scuvi::flatness::ratio {by_vcm} {
    set values {}
    dict for {vcm pair} $by_vcm {
        set on [lsearch -all -inline -not -exact $pair off]
        if {[llength $on] == 0} {
            error "flatness: both paths are off at vcm = $vcm V"
        }
        foreach value $on {
            if {![string is double -strict $value] || $value <= 0} {
                error "flatness: a path gives gm = $value at vcm = $vcm V"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "flatness: no point to take a ratio over"
    }
    return [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
}

# The corner of the largest ratio, as {corner ratio}; of equal ratios the first counts.
proc ::scuvi::flatness::worst {ratios} {
    set found {}
    dict for {corner value} $ratios {
        if {![string is double -strict $value]} {
            error "flatness: the ratio at $corner is $value, not a number"
        }
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $corner $value]
        }
    }
    if {$found eq ""} {
        error "flatness: no ratio to pick the worst of"
    }
    return $found
}

# The study's figures at each corner from a sign-off run, as corner name -> {gm {vcm -> S}
# ratio R}. Every gm line of the sweep and one ratio must be there.
proc ::scuvi::flatness::study {run corners} {
    variable bench
    set found [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set log [file join $run spec $bench $name run.log]
        if {![file readable $log]} {
            error "flatness: the sign-off run has no $bench log at $name ($log)"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set gm [dict create]
        foreach pair [::scuvi::ngspice::gm_lines $text "flatness: the $bench log at $name"] {
            lassign $pair vcm value
            dict set gm [format %.3f $vcm] [expr {$value * 1e-6}]
        }
        set printed [::scuvi::ngspice::figures $text]
        set ratios {}
        if {[dict exists $printed gm_ratio]} {
            set ratios [dict get $printed gm_ratio]
        }
        if {[dict size $gm] == 0} {
            error "flatness: the $bench log at $name holds no gm"
        }
        if {[llength $ratios] != 1 || ![::scuvi::ngspice::is_number [lindex $ratios 0]]} {
            error "flatness: the $bench log at $name holds [llength $ratios] ratios ([join $ratios {, }]), not one number"
        }
        dict set found $name [dict create gm $gm ratio [lindex $ratios 0]]
    }
    return $found
}

# The study's gm at one vcm of one corner's figures.
proc ::scuvi::flatness::at {figures vcm} {
    set key [format %.3f $vcm]
    if {![dict exists $figures gm $key]} {
        error "flatness: the study has no gm at vcm = $vcm V"
    }
    return [dict get $figures gm $key]
}

# Each path predicted at the middle of its span against the study there, at one corner, as
# {path vcm predicted study ratio within} for n and p.
proc ::scuvi::flatness::compare {by_vcm figures n_common_mode p_common_mode} {
    variable tolerance
    set result {}
    foreach {path vcm index} [list n $n_common_mode 0 p $p_common_mode 1] {
        if {![dict exists $by_vcm $vcm]} {
            error "flatness: no prediction at vcm = $vcm V"
        }
        set predicted [lindex [dict get $by_vcm $vcm] $index]
        if {$predicted eq "off"} {
            error "flatness: the $path path is predicted off at vcm = $vcm V, the middle of its span"
        }
        set measured [at $figures $vcm]
        if {$measured <= 0} {
            error "flatness: the study gives gm = $measured S at vcm = $vcm V"
        }
        set ratio [expr {$predicted / $measured}]
        lappend result [list $path $vcm $predicted $measured $ratio [expr {abs($ratio - 1.0) <= $tolerance}]]
    }
    return $result
}

proc ::scuvi::flatness::microsiemens {value} {
    if {$value eq "off"} {
        return off
    }
    return [format %.2f [expr {$value * 1e6}]]
}

# The report's section: the paths predicted at the points at the typical corner and at the
# worst, the study's figures beside them when a run is given.
proc ::scuvi::flatness::section {predicted points typical figures run} {
    set ratios [dict map {name by_vcm} $predicted {ratio $by_vcm}]
    if {[dict size $figures]} {
        lassign [worst [dict map {name values} $figures {dict get $values ratio}]] worst_corner worst_ratio
        set chosen "where the study's ratio is worst ([format %.3f $worst_ratio])"
    } else {
        lassign [worst $ratios] worst_corner worst_ratio
        set chosen "where the predicted ratio is worst, because no study run was given"
    }
    set text "\n## Paths over the common mode\n\n"
    append text "Each path's gm is the cell's gm at its IC from the tables, with its body as drawn, times its copy ratio and the output stage's gain. "
    append text "A path is off where its tail cannot carry three times its IC at the common source that the triple sets. "
    append text "The table gives both paths at the typical corner and at $worst_corner, $chosen."
    if {[dict size $figures]} {
        append text " The study column is the gm of the study bench gm_flatness on the extracted cells, behind behavioural selectors and output stage, in the sign-off run $run."
    }
    append text "\n\n"
    append text "| Corner | vcm (V) | N path (uS) | P path (uS) | Study (uS) |\n|---|---|---|---|---|\n"
    set shown [list $typical]
    if {$worst_corner ne $typical} {
        lappend shown $worst_corner
    }
    foreach corner $shown {
        foreach vcm $points {
            lassign [dict get $predicted $corner $vcm] n p
            set measured "not run"
            if {[dict exists $figures $corner]} {
                set measured [microsiemens [at [dict get $figures $corner] $vcm]]
            }
            append text "| $corner | $vcm | [microsiemens $n] | [microsiemens $p] | $measured |\n"
        }
    }
    append text "\n| Corner | Predicted ratio | Study ratio |\n|---|---|---|\n"
    dict for {corner value} $ratios {
        set measured "not run"
        if {[dict exists $figures $corner]} {
            set measured [format %.3f [dict get $figures $corner ratio]]
        }
        append text "| $corner | [format %.3f $value] | $measured |\n"
    }
    return $text
}

# The tool's count at one corner of the paths that the study draws from vdd, in A: the N cell's
# paths from the tables and the budget's expressions of the given cells at the nominal code.
proc ::scuvi::flatness::supply_count {tables sizes inputs bias cells} {
    package require scuvi::budget
    package require scuvi::converter
    set counted [concat vi_cell_n [lmap path [dict get $inputs budget] {lindex $path 0}]]
    foreach cell $cells {
        if {$cell ni $counted} {
            error "flatness: the budget counts no path of $cell"
        }
    }
    set total 0.0
    if {"vi_cell_n" in $cells} {
        set point [dict get $inputs bias_point]
        set total [dict get [::scuvi::budget::n_cell_paths $tables [::scuvi::cells::n_model $sizes] [dict get $bias ic_n] \
            [dict get $point common_mode] [dict get $point output] [dict get $inputs target vdd]] total]
    }
    set quantities [::scuvi::converter::quantities $inputs [dict get $bias code] [dict get $bias copy] \
        [dict get $bias line] [dict get $bias gm_cell]]
    foreach path [::scuvi::budget::evaluate [dict get $inputs budget] $quantities] {
        if {[dict get $path cell] in $cells} {
            set total [expr {$total + [dict get $path current]}]
        }
    }
    return $total
}

package provide scuvi::size 0.1
package require scuvi::tables
package require scuvi::corners
package require scuvi::sizes
package require scuvi::netlist
package require scuvi::options
package require scuvi::cells

namespace eval ::scuvi::size {
    namespace export inputs quantity corner_named triple_point diode_point same_unit loop_share held_drain sink_current \
        least_area nearest size_triple size_shift n_cell predicted_gm write main
    variable gm_tolerance 0.03
    variable sections {target bias_point paths scale offset vi_cell_n vi_cell_p loop fixed plan budget}
}

# A number with an optional SI prefix, such as 50u or 2e-6.
proc ::scuvi::size::quantity {name text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> value prefix]} {
        error "size: $name = $text is not a number"
    }
    set factor [expr {$prefix eq "" ? 1.0 : [dict get $scale $prefix]}]
    return [expr {$value * $factor}]
}

# A candidate that misses a bound of the search is refused with the error code SCUVI
# REFUSED. That code, SCUVI RANGE (a point outside the tables) and SCUVI OFF (a cell that
# is off) are the only codes under SCUVI, so the search traps SCUVI to weigh the next
# candidate, and any other error, a garbled table or a missing key, stops it.
proc ::scuvi::size::refuse {message} {
    return -code error -errorcode {SCUVI REFUSED} $message
}

proc ::scuvi::size::positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        error "size: $name = $value is not a positive number"
    }
    return $value
}

# The sizing inputs as a dict of the sections of design/spec.tcl.
proc ::scuvi::size::inputs {path} {
    variable sections
    set body [::scuvi::sizes::dict_file size $path sections]
    foreach section $sections {
        if {![dict exists $body $section]} {
            error "size: $path lacks the section $section"
        }
    }
    foreach section [dict keys $body] {
        if {$section ni $sections} {
            error "size: $path has an unknown section $section"
        }
    }
    foreach key {gm vdd ic_p_ratio vdc_n} {
        if {![dict exists $body target $key]} {
            error "size: $path, target lacks $key"
        }
        positive "target $key" [dict get $body target $key]
    }
    if {![dict exists $body target ic_range] || [llength [dict get $body target ic_range]] != 2} {
        error "size: $path, target lacks an ic_range of two currents"
    }
    foreach key {common_mode output} {
        if {![dict exists $body bias_point $key]} {
            error "size: $path, bias_point lacks $key"
        }
        positive "bias_point $key" [dict get $body bias_point $key]
    }
    foreach key {n_common_mode p_common_mode tolerance} {
        if {![dict exists $body paths $key]} {
            error "size: $path, paths lacks $key"
        }
        positive "paths $key" [dict get $body paths $key]
    }
    if {![dict exists $body paths points] || [llength [dict get $body paths points]] == 0} {
        error "size: $path, paths lacks the common modes of its points"
    }
    foreach point [dict get $body paths points] {
        positive "paths point" $point
    }
    return $body
}

proc ::scuvi::size::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "size: the specification has no corner $name"
}

# Operating point of an input device of a triple that carries `current` with its gate at
# vcm and its drain at vd, found by iterating on its source voltage. For a PMOS triple,
# vcm and vd are measured down from vdd. VSB is the distance of the source from the rail
# when the body is on the rail, and 0 when it is on the source.
proc ::scuvi::size::triple_point {table w l current vcm vd {body rail}} {
    if {$body ni {rail source}} {
        error "size: the triple's body is on $body, not on the rail or the source"
    }
    set value [expr {$current / $w}]
    set vs 0.0
    for {set k 0} {$k < 80} {incr k} {
        set vds [expr {$vd - $vs}]
        if {$vds < [lindex [dict get $table drains] 0]} {
            ::scuvi::tables::out_of_range "size: the input device has VDS = [format %.3f $vds] V at vcm = $vcm V, below the tables"
        }
        set point [::scuvi::tables::saturated $table $l $vds [expr {$body eq "rail" ? $vs : 0.0}] density $value]
        set next [expr {$vcm - [dict get $point vgs]}]
        if {$next < 0 && $vs == 0} {
            return -code error -errorcode {SCUVI OFF} \
                "size: the input device needs VGS = [format %.3f [dict get $point vgs]] V, more than vcm = $vcm V from its rail"
        }
        set next [expr {max($next, 0.0)}]
        if {abs($next - $vs) < 1e-5} {
            dict set point vs $next
            dict set point vds $vds
            return $point
        }
        set vs [expr {0.5 * ($vs + $next)}]
    }
    error "size: the source of the input device does not settle at vcm = $vcm V"
}

# triple_point for the P triple, with its body where the topology of vi_cell_p puts it.
proc ::scuvi::size::p_triple_point {table w l current vcm vd} {
    return [triple_point $table $w $l $current $vcm $vd [p_body]]
}

# The body of the P triple as triple_point names it.
proc ::scuvi::size::p_body {} {
    return [expr {[::scuvi::cells::p_well] eq "source" ? "source" : "rail"}]
}

# The VSB of a P triple device whose source sits vs under vdd.
proc ::scuvi::size::p_vsb {vs} {
    return [expr {[p_body] eq "source" ? 0.0 : $vs}]
}

# A diode-connected device, VDS = VGS, at a current density.
proc ::scuvi::size::diode_point {table l density {vsb 0}} {
    set vds 0.5
    for {set k 0} {$k < 60} {incr k} {
        set point [::scuvi::tables::saturated $table $l $vds $vsb density $density]
        if {abs([dict get $point vgs] - $vds) < 1e-5} {
            return $point
        }
        set vds [dict get $point vgs]
        if {$vds < [lindex [dict get $table drains] 0]} {
            ::scuvi::tables::out_of_range "size: the diode sits at VGS = [format %.3f $vds] V, below the tables"
        }
    }
    error "size: the diode's VGS does not settle"
}

proc ::scuvi::size::check_unit {name size} {
    set unit [::scuvi::tables::unit_width [dict get $size model]]
    if {abs([dict get $size w] - $unit) > 1e-9} {
        error "size: $name has [dict get $size w] um fingers, not the $unit um that the tables sweep"
    }
}

# Fails with `what` and the key that differs unless device has the model, W and L of
# reference, as a mirror's copy must to carry its finger ratio of the reference's current.
# W and L compare as numbers.
proc ::scuvi::size::same_unit {what device reference label} {
    foreach key {model w l} {
        set given [dict get $device $key]
        set wanted [dict get $reference $key]
        if {$key eq "model" ? $given ne $wanted : $given != $wanted} {
            set unit [expr {$key eq "model" ? "" : " um"}]
            error "size: $what: $key = $given$unit differs from the $wanted$unit of $label, so it would not copy its current"
        }
    }
}

# The share of IC that the N cell's loop carries. M5 copies (1 + share) IC from M4, and the
# sink M14 takes the share back out of the drain of M13.
proc ::scuvi::size::loop_share {cell} {
    same_unit "vi_cell_n M5" [dict get $cell M5] [dict get $cell M4] M4
    set share [expr {double([dict get $cell M5 fingers]) / [dict get $cell M4 fingers] - 1}]
    if {$share <= 0} {
        error "size: M5 of [dict get $cell M5 fingers] fingers over M4 of [dict get $cell M4 fingers] leaves no loop current"
    }
    return $share
}

# The drain of M3 as the common gate M13 holds it, both M13 and the cgr diode M18 at the loop
# current: the line sits at vdd less VSG18, and the drain at the line plus VSG13, whose body
# at vdd sees vdd less the drain. M13 is taken at a VSD of 0.5 V, about what the tail gate
# leaves it. The tail gate can rise to the drain less VDSAT13.
proc ::scuvi::size::held_drain {tables cell ic vdd} {
    foreach name {M13 M18} {
        check_unit $name [dict get $cell $name]
    }
    set loop [expr {[loop_share $cell] * $ic}]
    set m13 [dict get $cell M13]
    set m18 [dict get $cell M18]
    set diode [diode_point [dict get $tables [dict get $m18 model]] [dict get $m18 l] \
        [expr {$loop / [::scuvi::sizes::width $m18]}]]
    set line [expr {$vdd - [dict get $diode vgs]}]
    set table13 [dict get $tables [dict get $m13 model]]
    set density [expr {$loop / [::scuvi::sizes::width $m13]}]
    set d3 [expr {$vdd - 0.3}]
    for {set k 0} {$k < 60} {incr k} {
        set point [::scuvi::tables::saturated $table13 [dict get $m13 l] 0.5 [expr {$vdd - $d3}] density $density]
        set next [expr {$line + [dict get $point vgs]}]
        if {abs($next - $d3) < 1e-6} {
            return [dict create d3 $next line $line vsg18 [dict get $diode vgs] vsg13 [dict get $point vgs] \
                vdsat13 [dict get $point vdsat] ceiling [expr {$next - [dict get $point vdsat]}] loop $loop]
        }
        set d3 [expr {0.5 * ($d3 + $next)}]
    }
    error "size: the drain of M3 under M13 does not settle"
}

# The current of the sink M14 with its drain at vds. Its gate sits on the nl diode, a copy of
# M14 at the loop current's density.
proc ::scuvi::size::sink_current {tables cell ic vds} {
    set m14 [dict get $cell M14]
    check_unit M14 $m14
    set table [dict get $tables [dict get $m14 model]]
    set width [::scuvi::sizes::width $m14]
    set loop [expr {[loop_share $cell] * $ic}]
    set gate [dict get [diode_point $table [dict get $m14 l] [expr {$loop / $width}]] vgs]
    set low [lindex [dict get $table drains] 0]
    set density [dict get [::scuvi::tables::lookup $table [dict get $m14 l] [expr {max($vds, $low)}] 0 vgs $gate] id_per_um]
    if {$vds < $low} {
        set density [expr {$density * max($vds, 0.0) / $low}]
    }
    return [expr {$density * $width}]
}

# The candidate of least gate area among those whose miss is within the tolerance, the
# smaller miss on equal areas. Each candidate is a dict holding at least area and miss.
proc ::scuvi::size::least_area {candidates tolerance} {
    set best {}
    foreach candidate $candidates {
        set area [dict get $candidate area]
        set miss [dict get $candidate miss]
        if {$miss > $tolerance} continue
        if {$best eq "" || $area < [dict get $best area] - 1e-9
                || (abs($area - [dict get $best area]) <= 1e-9 && $miss < [dict get $best miss])} {
            set best $candidate
        }
    }
    return $best
}

# The candidate of smallest miss, the smaller area on misses within the resolution.
proc ::scuvi::size::nearest {candidates {resolution 0}} {
    set best {}
    foreach candidate $candidates {
        set area [dict get $candidate area]
        set miss [dict get $candidate miss]
        if {$best eq "" || $miss < [dict get $best miss] - $resolution
                || (abs($miss - [dict get $best miss]) <= $resolution && $area < [dict get $best area])} {
            set best $candidate
        }
    }
    return $best
}

# True when the sizes reader takes the size, so that no candidate past the kit's
# model bins or the floor plan's finger bound is ever chosen.
proc ::scuvi::size::allowed {model w l fingers} {
    return [expr {[::scuvi::sizes::check_device [dict create model $model w $w l $l fingers $fingers]] eq ""}]
}

# Every device of a sized cell as the sizes reader would check it.
proc ::scuvi::size::check_cell {name cell} {
    dict for {device size} $cell {
        set fault [::scuvi::sizes::check_device $size]
        if {$fault ne ""} {
            error "size: $name $device $fault"
        }
    }
}

# Every length and finger count of a triple of the choice's model that the tables can work
# at the target's IC and bias point, with its gm and its miss of the target gm, no smaller in
# gate area than the choice's area_least.
proc ::scuvi::size::triple_candidates {table choice target} {
    set finger_limit $::scuvi::sizes::finger_limit
    set model [dict get $choice model]
    set lengths [expr {[dict exists $choice lengths] ? [dict get $choice lengths] : [dict get $table lengths]}]
    set unit [::scuvi::tables::unit_width $model]
    set gm [dict get $target gm]
    set ic [dict get $target ic_n]
    set area_least [expr {[dict exists $choice area_least] ? [dict get $choice area_least] : 0}]
    set candidates {}
    foreach l $lengths {
        for {set fingers 1} {$fingers <= $finger_limit} {incr fingers} {
            if {![allowed $model $unit $l $fingers]} continue
            set w [expr {$fingers * $unit}]
            if {$w * $l < $area_least - 1e-9} continue
            try {
                set point [triple_point $table $w $l $ic [dict get $target common_mode] [dict get $target output] \
                    [expr {[dict exists $target body] ? [dict get $target body] : "rail"}]]
            } trap {SCUVI RANGE} {} - trap {SCUVI OFF} {} {
                continue
            }
            set predicted [expr {[dict get $point gm_id] * $ic}]
            lappend candidates [dict create model $model w $unit l $l fingers $fingers area [expr {$w * $l}] \
                gm $predicted miss [expr {abs($predicted - $gm) / $gm}] point $point]
        }
    }
    return $candidates
}

# The length and finger count of the N triple with the least gate area whose gm at the
# sizing corner lies within the tolerance of the target.
proc ::scuvi::size::size_triple {table choice target} {
    variable gm_tolerance
    set finger_limit $::scuvi::sizes::finger_limit
    set model [dict get $choice model]
    set gm [dict get $target gm]
    set ic [dict get $target ic_n]
    set tolerance [expr {[dict exists $choice gm_tolerance] ? [dict get $choice gm_tolerance] : $gm_tolerance}]
    set area_least [expr {[dict exists $choice area_least] ? [dict get $choice area_least] : 0}]
    set candidates [triple_candidates $table $choice $target]
    set best [least_area $candidates $tolerance]
    if {$best eq ""} {
        set closest [nearest $candidates]
        set near [expr {$closest eq "" ? "none in the tables" : "[format %.1f [expr {[dict get $closest gm] * 1e6}]] uS at L = [dict get $closest l] um and [dict get $closest fingers] fingers"}]
        set floor [expr {$area_least > 0 ? " and a gate area of at least [format %.3g $area_least] um2" : ""}]
        refuse "size: no length and finger count up to $finger_limit of the $model triple gives gm = [format %.4g [expr {$gm * 1e6}]] uS within [format %g [expr {$tolerance * 100}]] %$floor at IC = [format %.4g [expr {$ic * 1e6}]] uA, [dict get $table corner] (closest $near)"
    }
    return [dict filter $best key model w l fingers gm point]
}

# The finger count of the diode M12 whose VSG, taken from that of M4, leaves M4 the VSD
# that M5 sees, at each point {ic vsd} given, the worst miss counting. M12's source sits at
# M4's drain and its body at vdd. The first point is the nominal one that the result gives.
proc ::scuvi::size::size_shift {tables choice mirror points} {
    set finger_limit $::scuvi::sizes::finger_limit
    set wanted {}
    foreach point $points {
        lassign $point ic vsd
        set m4 [::scuvi::tables::lookup [dict get $tables [dict get $mirror model]] [dict get $mirror l] \
            $vsd 0 density [expr {$ic / [::scuvi::sizes::width $mirror]}]]
        lappend wanted [list $ic $vsd [dict get $m4 vgs] [expr {[dict get $m4 vgs] - $vsd}]]
    }
    set model [dict get $choice model]
    set unit [::scuvi::tables::unit_width $model]
    set table [dict get $tables $model]
    set lengths [expr {[dict exists $choice lengths] ? [dict get $choice lengths] : [dict get $table lengths]}]
    set candidates {}
    foreach l $lengths {
        for {set fingers 1} {$fingers <= $finger_limit} {incr fingers} {
            if {![allowed $model $unit $l $fingers]} continue
            set miss 0.0
            set vsgs {}
            try {
                foreach entry $wanted {
                    lassign $entry ic vsd vsg4 vsg12
                    set point [diode_point $table $l [expr {$ic / ($fingers * $unit)}] $vsd]
                    lappend vsgs [dict get $point vgs]
                    set miss [expr {max($miss, abs([dict get $point vgs] - $vsg12))}]
                }
            } trap {SCUVI RANGE} {} {
                continue
            }
            lappend candidates [dict create l $l fingers $fingers area [expr {$fingers * $unit * $l}] \
                vsg [lindex $vsgs 0] miss $miss]
        }
    }
    # misses within 10 mV count as equal, so the smaller diode wins
    set best [nearest $candidates 0.01]
    if {$best eq ""} {
        refuse "size: no length and finger count up to $finger_limit of the $model diode is in the tables at IC = [format %.4g [expr {[lindex $points 0 0] * 1e6}]] uA, [dict get $table corner]"
    }
    set vsg4 [lindex $wanted 0 2]
    return [dict create size [dict create model $model w $unit l [dict get $best l] fingers [dict get $best fingers]] \
        vsg4 $vsg4 vsg12 [dict get $best vsg] vsd4 [expr {$vsg4 - [dict get $best vsg]}] miss [dict get $best miss]]
}

# The gm of the N cell at one corner, with M1 at IC_N, as the tables give it.
proc ::scuvi::size::predicted_gm {table cell ic vcm vd} {
    set m1 [dict get $cell M1]
    check_unit M1 $m1
    set point [triple_point $table [::scuvi::sizes::width $m1] [dict get $m1 l] $ic $vcm $vd]
    return [expr {[dict get $point gm_id] * $ic}]
}

proc ::scuvi::size::device_line {name size} {
    return [format "    %-4s {model %s w %s l %s fingers %d}" $name [dict get $size model] \
        [::scuvi::netlist::number [dict get $size w]] [::scuvi::netlist::number [dict get $size l]] \
        [dict get $size fingers]]
}

# The sizes file of the converter, each cell in the order of the architecture's cell table.
proc ::scuvi::size::write {path design command} {
    set n [dict get $design n]
    set lines [list \
        "# generated by lib/size.tcl ($command)" \
        "# w is the width of one finger in um, l the length in um, fingers the finger count" \
        [format "# nominal code %d: IC_N = %.3g uA, N cell gm %.2f uS from the tables against %.2f uS" \
            [dict get $design code] [expr {[dict get $design ic_n] * 1e6}] [expr {[dict get $n gm] * 1e6}] \
            [expr {[dict get $design gm_cell] * 1e6}]] \
        [format "# M3 drain %.3f V leaves M5 VSD = %.3f V, and M1 of bias_lines has VSD = %.3f V, its VSG %.3f V less %.3f V of M2" \
            [dict get $n d3] [dict get $n vsd5] [dict get $n vsd4] [dict get $n vsg4] [dict get $n vsg12]]]
    set sizes [dict get $design sizes]
    foreach cell [dict keys $sizes] {
        if {$cell ni [::scuvi::cells::known]} {
            error "size: the design holds a cell $cell, which no reader of the sizes takes; the known cells are [join [::scuvi::cells::known] {, }]"
        }
    }
    foreach cell [::scuvi::cells::known] {
        if {![dict exists $sizes $cell]} {
            error "size: the design has no cell $cell"
        }
        lappend lines "$cell \{"
        dict for {name size} [lsort -stride 2 -dictionary [dict get $sizes $cell]] {
            lappend lines [device_line $name $size]
        }
        lappend lines "\}"
    }
    ::scuvi::netlist::write $path "[join $lines \n]\n"
    return $path
}

# The bias of the design: the DAC's unit and nominal code, the currents and the scales.
proc ::scuvi::size::write_bias {path design command} {
    set nominal [dict get $design nominal]
    set lines [list "# generated by lib/size.tcl ($command)" "# currents in A, offset_3sigma in V"]
    foreach {key value} [list i0 [dict get $nominal i0] code [dict get $design code] \
            ic_n [dict get $nominal ic_n] ic_p [dict get $nominal ic_p] ic_top [dict get $design ic_top] \
            copy [dict get $design copy] line [dict get $design line] gain [dict get $nominal gain] \
            sense_n [dict get $nominal sense_n] sense_p [dict get $nominal sense_p] loop [dict get $nominal loop] \
            loop_n [dict get $nominal loop_n] \
            quiescent [dict get $nominal quiescent] startup [dict get $nominal startup] \
            gm_cell [dict get $design gm_cell] offset_3sigma [expr {3 * [lindex [dict get $design between] 0]}]] {
        lappend lines [format "%-10s %s" $key [format %.6g $value]]
    }
    ::scuvi::netlist::write $path "[join $lines \n]\n"
    return $path
}

# The bias file as a dict, every value a positive number.
proc ::scuvi::size::bias {path} {
    set body [::scuvi::sizes::dict_file size $path bias]
    foreach key {i0 code ic_n ic_p ic_top copy line gain} {
        if {![dict exists $body $key]} {
            error "size: $path lacks $key"
        }
        positive "$path $key" [dict get $body $key]
    }
    return $body
}

# The sizing inputs with the nominal and top IC of the bias file in the target.
proc ::scuvi::size::biased {inputs bias} {
    dict set inputs target ic_n [dict get $bias ic_n]
    dict set inputs target ic_top [dict get $bias ic_top]
    return $inputs
}

# The tables of every flavour at one corner, as flavour -> table.
proc ::scuvi::size::corner_tables {folder corner} {
    set tables [dict create]
    foreach flavour [set ::scuvi::tables::flavours] {
        dict set tables $flavour [::scuvi::tables::table $folder $flavour $corner]
    }
    return $tables
}

proc ::scuvi::size::main {root args} {
    package require scuvi::converter
    set options [::scuvi::options::parse size [dict create \
        --spec [file join $root design spec.tcl] \
        --tables [file join $root build tables] \
        --limits [file join $root signoff vi_converter.limits.toml] \
        --out [file join $root design vi_converter.sizes] \
        --bias [file join $root design vi_converter.bias] \
        --report [file join $root doc reports sizing.md] \
        --runs [file join $root build size] \
        --confirm yes --gm {} --vdd {} --ic {}] $args \
        "--spec FILE --tables DIR --limits FILE --out FILE --bias FILE --report FILE --runs DIR --confirm yes|no --gm SIEMENS --vdd VOLTS --ic LOW:HIGH"]
    set start [clock milliseconds]
    set inputs [inputs [dict get $options --spec]]
    if {[dict get $options --gm] ne ""} {
        dict set inputs target gm [positive --gm [quantity --gm [dict get $options --gm]]]
    }
    if {[dict get $options --vdd] ne ""} {
        dict set inputs target vdd [positive --vdd [quantity --vdd [dict get $options --vdd]]]
    }
    if {[dict get $options --ic] ne ""} {
        set parts [split [dict get $options --ic] :]
        if {[llength $parts] != 2} {
            error "size: --ic [dict get $options --ic] is not LOW:HIGH"
        }
        dict set inputs target ic_range [lmap part $parts {positive --ic [quantity --ic $part]}]
    }
    if {[dict get $options --confirm] ni {yes no}} {
        error "size: --confirm [dict get $options --confirm] is not yes or no"
    }
    set corners [::scuvi::corners::read [dict get $options --limits]]
    set design [::scuvi::converter::size [dict get $options --tables] $corners $inputs [dict get $options --limits]]
    dict set design ic_top [lindex [dict get $inputs target ic_range] 1]
    set searched [expr {([clock milliseconds] - $start) / 1000.0}]

    set command "bin/scuvi size [join [lmap key {--gm --vdd --ic} {expr {[dict get $options $key] eq "" ? [continue] : "$key [dict get $options $key]"}}]]"
    set command "[string trimright $command] from [::scuvi::netlist::relative $root [dict get $options --spec]] and the gm/ID tables"
    write [dict get $options --out] $design $command
    write_bias [dict get $options --bias] $design $command

    if {[file exists [file join $root build signoff vi_converter report.json]]} {
        dict set design magic [::scuvi::area::magic $root vi_cell_n]
    }

    # paths over the common mode, beside the last sign-off run's study when it has one
    set run [file join $root build signoff vi_converter]
    set figures {}
    if {[file isdirectory [file join $run spec $::scuvi::flatness::bench]]} {
        set figures [::scuvi::flatness::study $run $corners]
    }
    dict set design flatness [::scuvi::flatness::section [dict get $design paths] [dict get $inputs paths points] \
        [dict get $inputs target corner] $figures [::scuvi::netlist::relative $root $run]]
    set confirm {}
    if {[dict get $options --confirm] eq "yes"} {
        set confirm [::scuvi::converter::confirm $root [dict get $options --out] $design [dict get $options --runs]]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    ::scuvi::netlist::write [dict get $options --report] \
        [::scuvi::converter::report $design $inputs $corners $confirm $searched $seconds $command]
    puts [format "size: code %d (IC_N %.3g uA), copy %g, line %g, predicted area %.0f um2, worst supply case %.2f uA, written to %s" \
        [dict get $design code] [expr {[dict get $design ic_n] * 1e6}] [dict get $design copy] [dict get $design line] \
        [dict get $design area total] [expr {[dict get $design count binding total] * 1e6}] \
        [::scuvi::netlist::relative $root [dict get $options --out]]]
}

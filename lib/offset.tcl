package provide scuvi::offset 0.1
package require scuvi::tables

namespace eval ::scuvi::offset {
    namespace export folder section coefficients pair_sigma copy_sigma terms bound largest least_area
    variable flavours {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable keys {name flavour w l fingers gm_id}
    variable cache [dict create]
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# The kit's combined library folder, through PDK_ROOT.
proc ::scuvi::offset::folder {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "offset: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined]
    if {![file isdirectory $path]} {
        error "offset: no kit $kit under PDK_ROOT, $path is missing"
    }
    return $path
}

proc ::scuvi::offset::files {folder} {
    return [dict create \
        library [file join $folder sky130.lib.spice] \
        global [file join $folder continuous models_global.spice] \
        models [file join $folder continuous models_fet.spice]]
}

proc ::scuvi::offset::read_text {path} {
    if {![file readable $path]} {
        error "offset: cannot read the model file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::scuvi::offset::number {path name text} {
    variable decimal
    if {![regexp $decimal $text]} {
        error "offset: $path gives $name = $text, which is not a number"
    }
    return $text
}

# The library section that draws mismatch at one process, checked to switch it on.
# Returns {name mismatch_factor}.
proc ::scuvi::offset::section {{process tt} {folder {}}} {
    if {$folder eq ""} {
        set folder [folder]
    }
    set path [dict get [files $folder] library]
    set name ${process}_mm
    set body [join [::scuvi::tables::section_lines $path $name] \n]

    set values [dict create]
    foreach key {MC_MM_SWITCH mismatch_factor} {
        set found [regexp -all -inline -line -nocase "^\\.param\\s+$key\\s*=\\s*(\\S+)\\s*\$" $body]
        if {[llength $found] != 2} {
            error "offset: section $name of $path sets $key [expr {[llength $found] / 2}] times, not once"
        }
        dict set values $key [number $path $key [lindex $found 1]]
    }
    if {[dict get $values MC_MM_SWITCH] != 1} {
        error "offset: section $name of $path does not switch mismatch on, MC_MM_SWITCH = [dict get $values MC_MM_SWITCH]"
    }
    return [list $name [dict get $values mismatch_factor]]
}

# The matching constant of one flavour in models_global.spice, in V um.
proc ::scuvi::offset::constant {path flavour} {
    set name sw_mm_vth0_sky130_fd_pr__$flavour
    set found [regexp -all -inline -line "^\\+?\\s*$name\\s*=\\s*(\[^\\s;\]*)\\s*(?:;.*)?\$" [read_text $path]]
    if {[llength $found] == 0} {
        error "offset: $path holds no matching constant $name"
    }
    if {[llength $found] > 2} {
        error "offset: $path sets $name [expr {[llength $found] / 2}] times"
    }
    return [number $path $name [lindex $found 1]]
}

# The parameters of the flavour's subcircuit and of its device line, each name -> text,
# from the lines ahead of the first model card. Comment lines are dropped before the
# continuation lines are joined, as ngspice reads them.
proc ::scuvi::offset::subcircuit {path flavour} {
    set text [read_text $path]
    set start [regexp -inline -indices -line "^\\.subckt\\s+sky130_fd_pr__$flavour\\s.*\$" $text]
    if {$start eq ""} {
        error "offset: $path holds no subcircuit sky130_fd_pr__$flavour"
    }
    set body [string range $text [lindex $start 0 0] end]
    set end [regexp -inline -indices -line -nocase {^\s*\.(model|ends)\M} $body]
    if {$end ne ""} {
        set body [string range $body 0 [expr {[lindex $end 0 0] - 1}]]
    }

    set lines {}
    foreach line [split $body \n] {
        if {[string trim $line] eq "" || [string match {\**} [string trimleft $line]]} continue
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set parameters [dict create]
    set device [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s} $line]} {
            set target parameters
        } elseif {[regexp -nocase {^m} $line]} {
            set target device
        } else {
            continue
        }
        foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)} $line] {
            dict set $target [string tolower $name] [string trim $value "{}' "]
        }
    }
    if {![dict exists $device delvto]} {
        error "offset: $path gives sky130_fd_pr__$flavour no delvto"
    }
    return [list $parameters $device]
}

# The expression with the subcircuit's own parameters written out, other than l, w, nf and mult.
proc ::scuvi::offset::expand {path flavour expression parameters {depth 0}} {
    if {$depth > 8} {
        error "offset: $path nests the parameters of sky130_fd_pr__$flavour too deep to read"
    }
    set result ""
    foreach token [regexp -all -inline {[0-9.]+(?:[eE][-+]?[0-9]+)?|\w+|\S} $expression] {
        set name [string tolower $token]
        if {[regexp {^[A-Za-z_]} $token] && $name ni {l w nf mult} && [dict exists $parameters $name]} {
            append result "([expand $path $flavour [dict get $parameters $name] $parameters [expr {$depth + 1}]])"
        } else {
            append result $token
        }
    }
    return $result
}

# The sigma of one device's threshold in V as a Tcl expression of $l and $w in um.
# The kit's draw is linear, so its sigma is the change of delvto for a unit draw.
proc ::scuvi::offset::device_expression {path flavour delvto values} {
    variable decimal
    set draws [regexp -all -nocase {agauss\(} $delvto]
    if {$draws != 1} {
        error "offset: $path draws $draws Gaussians in the delvto of sky130_fd_pr__$flavour, where one is read"
    }
    if {![regsub -nocase {agauss\(([^(),]+),([^(),]+),([^(),]+)\)} $delvto {((\1)+(\2)/(\3)*$gauss)} delvto]} {
        error "offset: $path has a delvto of sky130_fd_pr__$flavour that cannot be read: $delvto"
    }

    set tcl ""
    foreach token [regexp -all -inline {[0-9.]+(?:[eE][-+]?[0-9]+)?|\$?\w+|\S} $delvto] {
        set name [string tolower $token]
        if {[regexp {^[0-9]+$} $token]} {
            # Tcl divides integers as integers, so every literal is written as a real number
            append tcl $token.0
        } elseif {[regexp $decimal $token] || $token in {( ) + - * / ,} || $token eq {$gauss}} {
            append tcl $token
        } elseif {$name in {l w}} {
            append tcl "\$$name"
        } elseif {$name eq "mult"} {
            # the netlists give every device mult = 1 and count its fingers in nf
            append tcl 1
        } elseif {$name eq "sqrt"} {
            append tcl sqrt
        } elseif {[dict exists $values $name]} {
            append tcl "([dict get $values $name])"
        } else {
            error "offset: $path has $token in the delvto of sky130_fd_pr__$flavour, which cannot be evaluated"
        }
    }

    set sigma "abs(([string map [list {$gauss} 1.0] $tcl]) - ([string map [list {$gauss} 0.0] $tcl]))"
    set twice "abs(([string map [list {$gauss} 2.0] $tcl]) - ([string map [list {$gauss} 1.0] $tcl]))"
    set l 1.0
    set w 1.0
    if {[catch {expr $sigma} one] || [catch {expr $twice} two]} {
        error "offset: $path has a delvto of sky130_fd_pr__$flavour that cannot be evaluated: $delvto"
    }
    if {$one <= 0 || abs($two - $one) > 1e-9 * $one} {
        error "offset: $path has a delvto of sky130_fd_pr__$flavour that is not linear in its draw"
    }
    return $sigma
}

proc ::scuvi::offset::device_sigma {coefficients l w} {
    return [expr [dict get $coefficients device_vt_v]]
}

# The mismatch coefficients of one flavour, read once per folder:
#   a_vt_mv_um     pair constant, sigma(delta VT) = a_vt / sqrt(W L), in mV um
#   a_beta_pct_um  pair constant, sigma(delta beta / beta) = a_beta / sqrt(W L), in % um
#   device_vt_v    one device's threshold sigma in V, a Tcl expression of $l and $w in um
#   shaped         1 where the kit scales the draw with l and w besides the area
#   section, files the library section and the kit files read
# The combined library draws one Gaussian per device and adds it to the threshold as
# delvto = constant * gauss / sqrt(l w mult), l and w in um, w the total width. The two
# devices of a pair draw apart, so a_vt is sqrt(2) times the constant, as models_global.spice
# states. The oxide draw (deltox, hence beta) is a comment line in each of these subcircuits,
# so the kit as simulated has no beta mismatch, and a kit that switches it on is refused.
# nfet_01v8 draws inside a factor of l and w that is 1.18 at 2 by 1 um and falls towards 0.96
# for large devices, so its a_vt holds for the area alone and device_vt_v for a shape.
proc ::scuvi::offset::coefficients {flavour {folder {}}} {
    variable flavours
    variable cache
    if {$flavour ni $flavours} {
        error "offset: unknown flavour $flavour, not one of [join $flavours {, }]"
    }
    if {$folder eq ""} {
        set folder [folder]
    }
    if {[dict exists $cache $folder $flavour]} {
        return [dict get $cache $folder $flavour]
    }

    set paths [files $folder]
    lassign [section tt $folder] name factor
    set constant [constant [dict get $paths global] $flavour]
    set path [dict get $paths models]
    lassign [subcircuit $path $flavour] parameters device

    # every mismatch switch must belong to the threshold draw
    set delvto [expand $path $flavour [dict get $device delvto] $parameters]
    foreach {dictionary} [list $parameters $device] {
        dict for {key value} $dictionary {
            if {[string match -nocase *mc_mm_switch* $value] && $key ni {delvto} \
                    && ![regexp -nocase "\\m$key\\M" [dict get $device delvto]]} {
                error "offset: $path switches mismatch on $key of sky130_fd_pr__$flavour, which the bound does not map"
            }
        }
    }
    if {![regexp -nocase "\\msw_mm_vth0_sky130_fd_pr__$flavour\\M" $delvto] || ![regexp -nocase {\mmc_mm_switch\M} $delvto]} {
        error "offset: $path draws no threshold mismatch in the delvto of sky130_fd_pr__$flavour"
    }

    # The corner and process shifts are zero at tt. They must add to the draw and not scale
    # it, which a second reading with the shifts set checks.
    set values [dict create \
        mc_mm_switch 1 \
        mismatch_factor $factor \
        sw_mm_vth0_sky130_fd_pr__$flavour $constant \
        sw_vth0_sky130_fd_pr__$flavour 0 \
        sw_vth0_sky130_fd_pr__${flavour}_mc 0]
    set expression [device_expression $path $flavour $delvto $values]
    set shifted [device_expression $path $flavour $delvto [dict merge $values [dict create \
        sw_vth0_sky130_fd_pr__$flavour 0.1 sw_vth0_sky130_fd_pr__${flavour}_mc 0.1]]]
    set unit [device_sigma [dict create device_vt_v $expression] 1.0 1.0]
    if {abs([device_sigma [dict create device_vt_v $shifted] 1.0 1.0] - $unit) > 1e-9 * $unit} {
        error "offset: $path scales the mismatch draw of sky130_fd_pr__$flavour with its corner shift, which the bound does not map"
    }

    set shaped 0
    foreach {l w} {0.5 2.0 4.0 0.25 100.0 0.01} {
        set scaled [expr {[device_sigma [dict create device_vt_v $expression] $l $w] * sqrt($l * $w)}]
        if {abs($scaled - $unit) > 1e-9 * $unit} {
            set shaped 1
        }
    }

    set result [dict create \
        a_vt_mv_um [expr {sqrt(2.0) * $constant * $factor * 1e3}] \
        a_beta_pct_um 0.0 \
        device_vt_v $expression \
        shaped $shaped \
        section $name \
        files [dict values $paths]]
    dict set cache $folder $flavour $result
    return $result
}

proc ::scuvi::offset::positive {what name value} {
    variable decimal
    if {![regexp $decimal $value] || $value <= 0} {
        error "offset: $what has $name = $value, which is not a positive number"
    }
}

proc ::scuvi::offset::device {what flavour w l fingers gm_id} {
    foreach name {w l gm_id} {
        positive $what $name [set $name]
    }
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "offset: $what has fingers = $fingers, which is not a positive integer"
    }
    set coefficients [coefficients $flavour]
    set width [expr {$w * $fingers}]
    set vt [expr {sqrt(2.0) * [device_sigma $coefficients $l $width]}]
    set beta [expr {[dict get $coefficients a_beta_pct_um] * 1e-2 / sqrt($width * $l)}]
    return [list $vt $beta]
}

# Input-referred sigma in V of a pair of two devices, w the finger width and l the length in um.
proc ::scuvi::offset::pair_sigma {flavour w l fingers gm_id} {
    lassign [device "the pair" $flavour $w $l $fingers $gm_id] vt beta
    return [expr {sqrt($vt ** 2 + ($beta / $gm_id) ** 2)}]
}

# Sigma of the relative current error of a copy pair at one gate voltage.
proc ::scuvi::offset::copy_sigma {flavour w l fingers gm_id} {
    lassign [device "the copy" $flavour $w $l $fingers $gm_id] vt beta
    return [expr {sqrt(($gm_id * $vt) ** 2 + $beta ** 2)}]
}

proc ::scuvi::offset::entry {kind index entry} {
    variable keys
    if {[catch {dict size $entry}]} {
        error "offset: $kind $index is not a dict: $entry"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "offset: $kind $index lacks $key"
        }
    }
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "offset: $kind $index has the unknown key $key"
        }
    }
}

# Each pair and copy as name -> its input-referred sigma in V, in the order given.
# Entries are dicts of name, flavour, w, l, fingers and gm_id. A copy error delta refers
# to the input as delta ic_p / gm whatever the gain; ic_p and gm in A and S, or uA and uS.
proc ::scuvi::offset::terms {pairs copies ic_p gm} {
    positive "the bound" ic_p $ic_p
    positive "the bound" gm $gm
    if {[llength $pairs] + [llength $copies] == 0} {
        error "offset: the bound has no pair and no copy"
    }
    set result [dict create]
    foreach kind {pair copy} entries [list $pairs $copies] {
        set index 0
        foreach item $entries {
            incr index
            entry $kind $index $item
            dict with item {}
            if {[dict exists $result $name]} {
                error "offset: $kind $index repeats the name $name"
            }
            if {$kind eq "pair"} {
                dict set result $name [pair_sigma $flavour $w $l $fingers $gm_id]
            } else {
                dict set result $name [expr {[copy_sigma $flavour $w $l $fingers $gm_id] * $ic_p / $gm}]
            }
        }
    }
    return $result
}

# 3 sigma in V of the input offset, every pair and copy in quadrature.
proc ::scuvi::offset::bound {pairs copies ic_p gm} {
    set sum 0.0
    foreach sigma [dict values [terms $pairs $copies $ic_p $gm]] {
        set sum [expr {$sum + $sigma ** 2}]
    }
    return [expr {3.0 * sqrt($sum)}]
}

# The pair or copy with the largest sigma, as {name sigma}. The first of equals is kept.
proc ::scuvi::offset::largest {pairs copies ic_p gm} {
    set best {}
    dict for {name sigma} [terms $pairs $copies $ic_p $gm] {
        if {$best eq "" || $sigma > [lindex $best 1]} {
            set best [list $name $sigma]
        }
    }
    return $best
}

# Gate area W L in um2 that each device of a pair needs for a pair sigma in V. A flavour
# whose draw depends on its shape needs the length, and the width is then found by bisection.
proc ::scuvi::offset::least_area {flavour gm_id target_sigma {l {}}} {
    positive "the least area" gm_id $gm_id
    positive "the least area" target_sigma $target_sigma
    set coefficients [coefficients $flavour]
    if {![dict get $coefficients shaped]} {
        set vt [expr {sqrt(2.0) * [device_sigma $coefficients 1.0 1.0]}]
        set beta [expr {[dict get $coefficients a_beta_pct_um] * 1e-2 / $gm_id}]
        return [expr {($vt ** 2 + $beta ** 2) / $target_sigma ** 2}]
    }
    if {$l eq ""} {
        error "offset: $flavour scales its draw with its shape, so the least area needs a length"
    }
    positive "the least area" l $l

    set low 1e-3
    set high 1e7
    if {[pair_sigma $flavour $high $l 1 $gm_id] > $target_sigma} {
        error "offset: no width of $flavour at l = $l um reaches a pair sigma of $target_sigma V"
    }
    if {[pair_sigma $flavour $low $l 1 $gm_id] <= $target_sigma} {
        return [expr {$low * $l}]
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[pair_sigma $flavour $middle $l 1 $gm_id] > $target_sigma} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$high * $l}]
}

package provide scuvi::bins 0.1

namespace eval ::scuvi::bins {
    namespace export folder files bins span check um
    variable processes {tt ss ff sf fs}
    variable cache [dict create]
    # bounds read from the kit are in m and sizes in um, so a bound is met within 1 pm
    variable slack 1e-6
}

# The kit's model folder, through PDK_ROOT.
proc ::scuvi::bins::folder {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "bins: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.ref sky130_fd_pr spice]
    if {![file isdirectory $path]} {
        error "bins: no kit $kit under PDK_ROOT, $path is missing"
    }
    return $path
}

# The model file of one flavour at each process corner that the project simulates.
proc ::scuvi::bins::files {flavour folder} {
    variable processes
    set paths {}
    foreach process $processes {
        lappend paths [file join $folder sky130_fd_pr__${flavour}__$process.pm3.spice]
    }
    return $paths
}

# The bins of one model file as a list of {lmin lmax wmin wmax} in um.
proc ::scuvi::bins::parse {path} {
    if {![file readable $path]} {
        error "bins: cannot read the model file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set models [regexp -all -line {^\.model\s} $text]
    set bins {}
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set pattern "^\\+\\s*lmin\\s*=\\s*$number\\s+lmax\\s*=\\s*$number\\s+wmin\\s*=\\s*$number\\s+wmax\\s*=\\s*$number\\s*$"
    foreach {line lmin lmax wmin wmax} [regexp -all -inline -line $pattern $text] {
        set bin {}
        foreach value [list $lmin $lmax $wmin $wmax] {
            if {![string is double -strict $value]} {
                error "bins: $path has a bin bound $value that is not a number"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lassign $bin lmin lmax wmin wmax
        if {$lmin <= 0 || $wmin <= 0 || $lmax <= $lmin || $wmax <= $wmin} {
            error "bins: $path has the empty bin '[string trim $line]'"
        }
        lappend bins $bin
    }
    if {$models == 0} {
        error "bins: $path holds no .model card"
    }
    if {[llength $bins] != $models} {
        error "bins: $path holds $models .model cards but [llength $bins] lines of lmin, lmax, wmin and wmax"
    }
    return $bins
}

# The bins of one flavour, as one list of bins per process corner, read once.
proc ::scuvi::bins::bins {flavour {folder {}}} {
    variable cache
    if {$folder eq ""} {
        set folder [folder]
    }
    if {![dict exists $cache $folder $flavour]} {
        set lists {}
        foreach path [files $flavour $folder] {
            lappend lists [parse $path]
        }
        dict set cache $folder $flavour $lists
    }
    return [dict get $cache $folder $flavour]
}

proc ::scuvi::bins::inside {value low high} {
    variable slack
    return [expr {$value >= $low - $slack && $value <= $high + $slack}]
}

# The range of one dimension over the bins that take the other at a value.
# dimension is l or w; fixed is {dimension value} or empty for every bin.
proc ::scuvi::bins::range {lists dimension {fixed {}}} {
    set low {}
    set high {}
    foreach bins $lists {
        set corner_low {}
        set corner_high {}
        foreach bin $bins {
            lassign $bin lmin lmax wmin wmax
            if {$fixed ne ""} {
                lassign $fixed other value
                set bounds [expr {$other eq "l" ? [list $lmin $lmax] : [list $wmin $wmax]}]
                if {![inside $value {*}$bounds]} continue
            }
            set bounds [expr {$dimension eq "l" ? [list $lmin $lmax] : [list $wmin $wmax]}]
            set corner_low [expr {$corner_low eq "" ? [lindex $bounds 0] : min($corner_low, [lindex $bounds 0])}]
            set corner_high [expr {$corner_high eq "" ? [lindex $bounds 1] : max($corner_high, [lindex $bounds 1])}]
        }
        if {$corner_low eq ""} {
            return {}
        }
        set low [expr {$low eq "" ? $corner_low : max($low, $corner_low)}]
        set high [expr {$high eq "" ? $corner_high : min($high, $corner_high)}]
    }
    return [list $low $high]
}

# The range of l or w over every bin of a flavour.
proc ::scuvi::bins::span {flavour dimension {folder {}}} {
    return [range [bins $flavour $folder] $dimension]
}

# True when a width and length fall in one bin of every process corner.
proc ::scuvi::bins::covered {lists w l} {
    foreach bins $lists {
        set found 0
        foreach bin $bins {
            lassign $bin lmin lmax wmin wmax
            if {[inside $l $lmin $lmax] && [inside $w $wmin $wmax]} {
                set found 1
                break
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

proc ::scuvi::bins::um {value} {
    return [format %.6g $value]
}

# Checks one device against the bins of its flavour. The finger width and the length
# must fall in a bin, and so must the total width, which ngspice bins by. Returns an
# empty string, or the fault with the nearest allowed value.
proc ::scuvi::bins::check {model w l fingers {folder {}}} {
    set lists [bins $model $folder]

    set lengths [range $lists l]
    if {$lengths eq "" || ![inside $l {*}$lengths]} {
        set nearest [expr {$l < [lindex $lengths 0] ? [lindex $lengths 0] : [lindex $lengths 1]}]
        return "has l = $l um, outside the [um [lindex $lengths 0]] to [um [lindex $lengths 1]] um\
            that the kit's bins of $model cover, the nearest allowed is [um $nearest] um"
    }

    set widths [range $lists w [list l $l]]
    if {$widths eq "" || ![inside $w {*}$widths] || ![covered $lists $w $l]} {
        if {$widths eq ""} {
            return "has l = $l um, which no single bin of $model covers at every process corner"
        }
        set nearest [expr {$w < [lindex $widths 0] ? [lindex $widths 0] : [lindex $widths 1]}]
        return "has w = $w um per finger, outside the [um [lindex $widths 0]] to\
            [um [lindex $widths 1]] um that the kit's bins of $model cover at l = [um $l] um,\
            the nearest allowed is [um $nearest] um"
    }

    set total [expr {$w * $fingers}]
    if {![inside $total {*}$widths] || ![covered $lists $total $l]} {
        set most [expr {max(1, int(([lindex $widths 1] + $::scuvi::bins::slack) / $w))}]
        return "has a total width of [um $total] um ($fingers fingers of $w um), past the\
            [um [lindex $widths 1]] um that the kit's bins of $model cover at l = [um $l] um,\
            the nearest allowed is $most fingers"
    }
    return ""
}

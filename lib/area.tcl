package provide scuvi::area 0.1
package require json
package require scuvi::sizes
package require scuvi::cells
package require scuvi::layout
package require scuvi::options
package require scuvi::netlist

namespace eval ::scuvi::area {
    namespace export gate rows geometry predict fit worst magic compare main

    # Rows stack in one box as wide as the longest row and its trunks, so a short row
    # still costs the full width. Each row's estimate is (scale W + width_margin)
    # (h + row_margin), expanded into four terms, with W the longest row's fingers and
    # the trunks, and h the row's widest finger and its tracks. The coefficients were
    # fitted by fit to the placer's vi_cell_n and are committed here; `bin/scuvi area fit`
    # prints them afresh, and a test refits and compares them.
    variable coefficients {scale 1 width_margin 2.86 row_margin 3.692 margin_area 10.5591}

    # finger pitch beyond l: the diffusion on both sides of the gate and the gap to the next finger
    variable finger_margin 1.28
    variable tolerance 0.15
}

# Summed gate area W L of a cell's devices, in um2.
proc ::scuvi::area::gate {sizes cell} {
    if {![dict exists $sizes $cell]} {
        error "area: the sizes hold no cell $cell"
    }
    set total 0.0
    dict for {name size} [dict get $sizes $cell] {
        set total [expr {$total + [dict get $size fingers] * [dict get $size w] * [dict get $size l]}]
    }
    return $total
}

# The rows of a cell as row name -> devices. A cell without a floor plan gets one row
# per model, in the order of the sizes, as a guess until the placer draws it.
proc ::scuvi::area::rows {sizes cell} {
    if {![catch {::scuvi::layout::rows $cell} rows]} {
        return $rows
    }
    if {![string match "layout: no floor plan for cell *" $rows]} {
        error $rows
    }
    if {![dict exists $sizes $cell]} {
        error "area: the sizes hold no cell $cell"
    }
    set rows {}
    dict for {name size} [dict get $sizes $cell] {
        dict lappend rows [dict get $size model] $name
    }
    return $rows
}

# Tracks of each row and the cell's trunk count, as row name -> tracks and trunks.
# Without a topology of the cell, a row of n devices is given n + 2 source and drain
# tracks and n + 1 gate tracks, and the cell one trunk per device and one more. That
# counts no shared net, so it overstates the area of mirrors and pairs.
proc ::scuvi::area::channels {sizes cell rows} {
    if {[catch {::scuvi::cells::devices $cell} devices]} {
        if {![string match "cells: no topology for cell *" $devices]} {
            error $devices
        }
        set tracks {}
        set count 0
        dict for {row members} $rows {
            dict set tracks $row [expr {2 * [llength $members] + 3}]
            incr count [llength $members]
        }
        return [list $tracks [expr {$count + 1}]]
    }

    ::scuvi::cells::check_sizes $cell $sizes

    # every channel a net enters; a port or a net of two channels gets a trunk
    set tracks {}
    set entered {}
    dict for {row members} $rows {
        set rail [::scuvi::layout::rail $devices $cell $row $members]
        set bottom [list $rail]
        set top [list $rail]
        foreach name $members {
            lassign [dict get $devices $name] drain gate source
            foreach net [list $drain $source] {
                if {$net ni $bottom} {lappend bottom $net}
            }
            if {$gate ni $top} {lappend top $gate}
        }
        foreach net $bottom {dict lappend entered $net bottom_$row}
        foreach net $top {dict lappend entered $net top_$row}
        dict set tracks $row [expr {[llength $bottom] + [llength $top]}]
    }
    set ports [::scuvi::cells::ports $cell]
    set trunks 0
    dict for {net channels} $entered {
        if {$net in $ports || [llength $channels] > 1} {incr trunks}
    }
    foreach port $ports {
        if {![dict exists $entered $port]} {incr trunks}
    }
    return [list $tracks $trunks]
}

# Length of a row's fingers with its two dummies, which take the first device's size,
# and its widest finger, in um.
proc ::scuvi::area::geometry {cell_sizes members} {
    variable finger_margin
    set first [dict get $cell_sizes [lindex $members 0]]
    set length [expr {2 * ([dict get $first l] + $finger_margin)}]
    set width 0.0
    foreach name $members {
        set size [dict get $cell_sizes $name]
        set length [expr {$length + [dict get $size fingers] * ([dict get $size l] + $finger_margin)}]
        set width [expr {max($width, [dict get $size w])}]
    }
    return [list $length $width]
}

# Checks that the rows hold every device of the cell once, each row of one model.
proc ::scuvi::area::check_rows {sizes cell rows} {
    if {![dict exists $sizes $cell]} {
        error "area: the sizes hold no cell $cell"
    }
    set cell_sizes [dict get $sizes $cell]
    set placed {}
    dict for {row members} $rows {
        if {[llength $members] == 0} {
            error "area: row $row of $cell holds no device"
        }
        set model {}
        foreach name $members {
            if {![dict exists $cell_sizes $name]} {
                error "area: row $row names device $name, which the sizes of $cell do not hold"
            }
            if {$name in $placed} {
                error "area: device $name of $cell stands in two rows"
            }
            lappend placed $name
            set own [dict get $cell_sizes $name model]
            if {$model eq ""} {
                set model $own
            } elseif {$own ne $model} {
                error "area: row $row of $cell mixes models $model and $own"
            }
        }
    }
    foreach name [dict keys $cell_sizes] {
        if {$name ni $placed} {
            error "area: device $name of $cell stands in no row"
        }
    }
}

# The four terms that the coefficients multiply, W H, H, n W and n, with W the cell's
# width, H its summed row heights and n its row count.
proc ::scuvi::area::terms {sizes cell rows} {
    set pitch $::scuvi::layout::track_pitch
    lassign [channels $sizes $cell $rows] tracks trunks
    set cell_sizes [dict get $sizes $cell]
    set longest 0.0
    set heights 0.0
    dict for {row members} $rows {
        lassign [geometry $cell_sizes $members] length width
        set longest [expr {max($longest, $length)}]
        set heights [expr {$heights + $width + $pitch * [dict get $tracks $row]}]
    }
    set cell_width [expr {$longest + $pitch * $trunks}]
    return [list [expr {$cell_width * $heights}] $heights [expr {[dict size $rows] * $cell_width}] [dict size $rows]]
}

# Predicted area of a cell in um2, from the floor plan's rows or the rows given.
proc ::scuvi::area::predict {sizes cell {rows {}}} {
    variable coefficients
    if {[llength $rows] == 0} {
        set rows [rows $sizes $cell]
    }
    check_rows $sizes $cell $rows
    set area 0.0
    foreach term [terms $sizes $cell $rows] key {scale width_margin row_margin margin_area} {
        set area [expr {$area + [dict get $coefficients $key] * $term}]
    }
    return $area
}

# Largest relative error of a list of predicted and measured pairs.
proc ::scuvi::area::worst {pairs} {
    set largest 0.0
    foreach {predicted measured} $pairs {
        set largest [expr {max($largest, abs($predicted / $measured - 1.0))}]
    }
    return $largest
}

# One value of a list, from a linear congruential generator whose state is kept by the caller.
proc ::scuvi::area::pick {state_name list} {
    upvar 1 $state_name state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [lindex $list [expr {($state >> 8) % [llength $list]}]]
}

# Sizes of cell spread over the kit's bins and the floor plan, drawn from a fixed seed.
# Odd samples scale each device of the given sizes by a half, one or two, even ones
# draw freely. Models stay as given, so every row keeps one model.
proc ::scuvi::area::samples {sizes cell count seed} {
    set state $seed
    set drawn {}
    for {set k 0} {$k < $count} {incr k} {
        set cell_sizes [dict get $sizes $cell]
        dict for {name size} $cell_sizes {
            if {$k % 2} {
                set w [expr {max(0.42, [dict get $size w] * [pick state {0.5 1 1 2}])}]
                set l [expr {max(0.5, [dict get $size l] * [pick state {0.5 1 1 2}])}]
                set fingers [expr {max(1, int([dict get $size fingers] * [pick state {0.5 1 1 2}]))}]
            } else {
                set w [pick state {0.42 0.5 0.75 1 1.5 2 3 4 6}]
                set l [pick state {0.5 0.75 1 1.5 2 3 4}]
                set fingers [pick state {1 2 3 4 6 8 12}]
            }

            # the kit bins by total width, up to 100 um
            set fingers [expr {min($fingers, int(100 / $w))}]
            dict set cell_sizes $name [dict create model [dict get $size model] w $w l $l fingers $fingers]
            set fault [::scuvi::sizes::check_device [dict get $cell_sizes $name]]
            if {$fault ne ""} {
                error "area: sample $k of $cell, $name $fault"
            }
        }
        lappend drawn [dict create $cell $cell_sizes]
    }
    return $drawn
}

# Least-squares solution of rows x = values by the normal equations, in plain Tcl.
proc ::scuvi::area::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i] * $value}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($a($r,$c)) > abs($a($pivot,$c))} {set pivot $r}
        }
        if {abs($a($pivot,$c)) < 1e-9} {
            error "area: the fitting samples do not determine coefficient [expr {$c + 1}]"
        }
        for {set j 0} {$j <= $n} {incr j} {
            lassign [list $a($c,$j) $a($pivot,$j)] a($pivot,$j) a($c,$j)
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {$a($r,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set a($r,$j) [expr {$a($r,$j) - $factor * $a($c,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {$a($i,$n) / $a($i,$i)}]
    }
    return $solution
}

# Fits the coefficients to the placer's area of cell over samples drawn from sizes.
# Returns the coefficients, the largest relative error over the samples and their count.
proc ::scuvi::area::fit {sizes {cell vi_cell_n} {count 80} {seed 1}} {
    set drawn [samples $sizes $cell $count $seed]
    set rows [::scuvi::layout::rows $cell]
    set matrix {}
    set areas {}
    foreach sample $drawn {
        lappend matrix [terms $sample $cell $rows]
        lappend areas [::scuvi::layout::area [::scuvi::layout::place $sample $cell]]
    }
    set solution [least_squares $matrix $areas]

    set pairs {}
    foreach row $matrix area $areas {
        lappend pairs [tcl::mathop::+ {*}[lmap term $row value $solution {expr {$term * $value}}]] $area
    }
    set coefficients {}
    foreach key {scale width_margin row_margin margin_area} value $solution {
        dict set coefficients $key [format %.6g $value]
    }
    return [dict create coefficients $coefficients worst [worst $pairs] samples $count]
}

# Magic's layout area of a cell in um2, as the lvs check of a sign-off run recorded it.
proc ::scuvi::area::magic {root cell {report {}}} {
    if {$report eq ""} {
        set report [file join $root build signoff vi_converter report.json]
    }
    if {![file readable $report]} {
        error "area: no sign-off report at $report"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} parsed] || [catch {dict size $parsed}]} {
        error "area: $report is not a sign-off report in JSON"
    }
    set key $cell.area_um2
    if {![dict exists $parsed checks lvs figures $key value]} {
        error "area: $report holds no $key from the lvs check"
    }
    set value [dict get $parsed checks lvs figures $key value]
    if {![::scuvi::sizes::finite $value] || $value <= 0} {
        error "area: $report gives $key = $value, which is not a positive number"
    }
    return $value
}

# Predicted over measured area, and whether it lies within the tolerance.
proc ::scuvi::area::compare {predicted measured} {
    variable tolerance
    set ratio [expr {$predicted / $measured}]
    return [dict create ratio $ratio within [expr {abs($ratio - 1.0) <= $tolerance}]]
}

proc ::scuvi::area::main {root args} {
    variable tolerance
    set usage "usage: scuvi area ?fit? ?--sizes FILE? ?--report FILE?"
    set command compare
    if {[lindex $args 0] eq "fit"} {
        set command fit
        set args [lrange $args 1 end]
    }
    if {[catch {::scuvi::options::parse area [dict create \
            --sizes [file join $root design vi_converter.sizes] \
            --report [file join $root build signoff vi_converter report.json]] $args} options]} {
        error "$options; $usage"
    }
    set sizes_path [dict get $options --sizes]
    set sizes [::scuvi::sizes::read $sizes_path]
    set cell vi_cell_n

    if {$command eq "fit"} {
        if {![dict exists $sizes $cell]} {
            error "area: $sizes_path holds no cell $cell, on which the coefficients are fitted"
        }
        set result [fit $sizes $cell]
        puts "area: fitted on [dict get $result samples] placements of $cell, largest error\
            [format %.2g [expr {100 * [dict get $result worst]}]] %"
        puts "    variable coefficients {[dict get $result coefficients]}"
        return
    }

    # every drawn cell, each against its own figure in the report
    set missing {}
    foreach cell [::scuvi::cells::drawn] {
        if {![dict exists $sizes $cell]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        error "area: $sizes_path lacks the drawn [expr {[llength $missing] == 1 ? "cell" : "cells"}]\
            [join $missing {, }], and every drawn cell is compared"
    }
    set outside {}
    foreach cell [::scuvi::cells::drawn] {
        set predicted [predict $sizes $cell]
        set placed [::scuvi::layout::area [::scuvi::layout::place $sizes $cell]]
        set measured [magic $root $cell [dict get $options --report]]
        set compared [compare $predicted $measured]
        puts [format "area: %s predicted %.1f um2, placer %.1f um2, Magic %.1f um2 (%s)" $cell \
            $predicted $placed $measured [::scuvi::netlist::relative $root [dict get $options --report]]]
        puts [format "area: predicted over Magic %.3f" [dict get $compared ratio]]
        if {![dict get $compared within]} {
            lappend outside [format "predicted area of %s is %.3f times Magic's, outside %d %%" $cell \
                [dict get $compared ratio] [expr {round($tolerance * 100)}]]
        }
    }
    if {[llength $outside]} {
        error [join $outside "; "]
    }
}

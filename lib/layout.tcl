package provide scuvi::layout 0.1
package require scuvi::sizes
package require scuvi::cells
package require scuvi::options

namespace eval ::scuvi::layout {
    namespace export order rows place script main

    # gaps and pitches in um, on the 5 nm grid
    variable device_gap 0.7
    variable ring_clear_x 1.2
    variable ring_clear_y 0.6
    variable track_pitch 0.6
    variable track_width 0.3
    variable first_track 0.9
    variable via_pad 0.32
    variable via_cut 0.26
    variable row_gap 1.0
    variable trunk_clear 1.0

    # gate contact centre above the diffusion edge, from the kit generator's rule set
    variable gate_to_polycont {
        nfet_01v8 0.275 nfet_01v8_lvt 0.275 pfet_01v8 0.32 pfet_01v8_lvt 0.32
    }
}

# Common-centroid order of one row. counts is a list of name count pairs.
# Half of each device's fingers go left in turn, the mirror image goes right,
# and an odd finger of each device sits in the middle.
proc ::scuvi::layout::order {counts} {
    set left {}
    set middle {}
    set remaining {}
    foreach {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "layout: device $name has $count fingers"
        }
        lappend remaining $name [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $name
        }
    }
    set placed 1
    while {$placed} {
        set placed 0
        set next {}
        foreach {name count} $remaining {
            if {$count > 0} {
                lappend left $name
                incr count -1
                set placed 1
            }
            lappend next $name $count
        }
        set remaining $next
    }
    return [concat $left $middle [lreverse $left]]
}

# Rows of each cell, bottom to top, as row name -> devices in the row.
proc ::scuvi::layout::rows {cell} {
    switch -- $cell {
        vi_cell_n {
            return {
                compensation {M16}
                tail        {M7 M14}
                triple      {M1 M2 M3}
                mirror      {M5}
                common_gate {M13}
            }
        }
        vi_cell_p {
            return {
                sink         {M15}
                common_gate  {M13}
                triple       {M1 M2 M3}
                compensation {M16}
                tail         {M7 M14}
            }
        }
        current_sense_n {
            return {
                bias         {M3}
                common_gate  {M2 M6 M9 M10}
                mirror       {M1 M4 M7 M8}
                compensation {M5}
            }
        }
        current_sense_p {
            return {
                compensation {M18 M19 M20}
                mirror       {M1 M4 M5}
                common_gate  {M2 M6 M7}
                load         {M11 M12 M16 M17}
                pair         {M9 M10 M14 M15}
                sources      {M3 M8 M13}
            }
        }
        bias_lines {
            return {
                nmos     {M4 M5 M7 M9}
                nmos_lvt {M6}
                pmos     {M1 M8}
                pmos_lvt {M2 M3 M10}
            }
        }
        default {error "layout: no floor plan for cell $cell"}
    }
}

proc ::scuvi::layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::scuvi::layout::kind {model} {
    return [string index $model 0]
}

# The body net that the devices of a row share, which its ring, tap and dummies take.
# devices gives each device as name -> {drain gate source body}.
proc ::scuvi::layout::rail {devices cell row members} {
    set rail {}
    foreach name $members {
        set body [lindex [dict get $devices $name] 3]
        if {$rail eq ""} {
            set rail $body
        } elseif {$body ne $rail} {
            error "layout: row $row of $cell mixes bodies $rail and $body"
        }
    }
    return $rail
}

# Places every finger, ring, track and trunk of a cell. Returns a dict with
# devices (finger list), rings, tracks, stubs, vias, trunks, pins and bbox.
proc ::scuvi::layout::place {sizes cell} {
    variable device_gap
    variable ring_clear_x
    variable ring_clear_y
    variable track_pitch
    variable first_track
    variable row_gap
    variable trunk_clear
    variable gate_to_polycont

    ::scuvi::cells::check_sizes $cell $sizes
    set devices [::scuvi::cells::devices $cell]
    set cell_sizes [dict get $sizes $cell]

    set fingers {}
    set rings {}
    set stubs {}
    set channel_nets {}
    set y_cursor 0.0

    foreach {row members} [rows $cell] {
        set first [dict get $cell_sizes [lindex $members 0]]
        set model [dict get $first model]
        set counts {}
        foreach name $members {
            set size [dict get $cell_sizes $name]
            if {[dict get $size model] ne $model} {
                error "layout: row $row mixes models $model and [dict get $size model]"
            }
            if {[dict get $size l] < 0.5} {
                error "layout: $cell $name has l = [dict get $size l] um, below the 0.5 um that the floor plan draws"
            }
            lappend counts $name [dict get $size fingers]
        }
        set row_total [tcl::mathop::+ {*}[dict values $counts]]
        if {$row_total > $::scuvi::sizes::finger_limit} {
            error "layout: row $row of $cell holds $row_total fingers, more than the\
                $::scuvi::sizes::finger_limit that one row of the floor plan holds"
        }
        set rail [rail $devices $cell $row $members]
        set slots [concat dummy [order $counts] dummy]

        # finger positions along the row
        set x_cursor 0.0
        set max_w 0.0
        set row_fingers {}
        foreach slot $slots {
            set size [dict get $cell_sizes [expr {$slot eq "dummy" ? [lindex $members 0] : $slot}]]
            set w [dict get $size w]
            set l [dict get $size l]
            set half [expr {$l / 2.0 + 0.29}]
            set cx [snap [expr {$x_cursor + $half}]]
            set x_cursor [expr {$x_cursor + 2 * $half + $device_gap}]
            if {$w > $max_w} {set max_w $w}
            if {$slot eq "dummy"} {
                set nets [list $rail $rail $rail]
            } else {
                lassign [dict get $devices $slot] drain gate source
                set nets [list $drain $gate $source]
            }
            lappend row_fingers [dict create name $slot model $model w $w l $l cx $cx nets $nets]
        }
        set x_left 0.0
        set x_right [expr {$x_cursor - $device_gap}]

        # the row's centre line sits above its bottom channel
        set bottom_nets {}
        foreach finger $row_fingers {
            lassign [dict get $finger nets] drain gate source
            foreach net [list $drain $source] {
                if {$net ni $bottom_nets} {lappend bottom_nets $net}
            }
        }
        if {$rail ni $bottom_nets} {lappend bottom_nets $rail}
        set bottom_tracks [llength $bottom_nets]
        set channel_top [expr {$y_cursor + ($bottom_tracks - 1) * $track_pitch}]
        set ring_bottom [expr {$channel_top + $first_track}]
        set cy [snap [expr {$ring_bottom + $ring_clear_y + $max_w / 2.0}]]

        set top_edge 0.0
        set top_nets {}
        set placed_fingers {}
        foreach finger $row_fingers {
            set w [dict get $finger w]
            set gy [snap [expr {$cy + $w / 2.0 + [dict get $gate_to_polycont $model]}]]
            dict set finger cy $cy
            dict set finger gy $gy
            set edge [expr {$gy + 0.255}]
            if {$edge > $top_edge} {set top_edge $edge}
            set gate [lindex [dict get $finger nets] 1]
            if {$gate ni $top_nets} {lappend top_nets $gate}
            lappend placed_fingers $finger
        }
        set row_fingers $placed_fingers
        lappend fingers {*}$row_fingers
        set ring_top [snap [expr {$top_edge + $ring_clear_y}]]
        set ring [dict create row $row rail $rail kind [kind $model] \
            x0 [snap [expr {$x_left - $ring_clear_x}]] y0 [snap $ring_bottom] \
            x1 [snap [expr {$x_right + $ring_clear_x}]] y1 $ring_top]
        lappend rings $ring

        # bottom channel: drains, sources and the ring's own rail
        set track_y {}
        set k 0
        foreach net $bottom_nets {
            dict set track_y $net [snap [expr {$channel_top - $k * $track_pitch}]]
            incr k
        }
        dict set channel_nets bottom_$row $track_y
        foreach finger $row_fingers {
            set cx [dict get $finger cx]
            set w [dict get $finger w]
            set half [expr {[dict get $finger l] / 2.0 + 0.145}]
            lassign [dict get $finger nets] drain gate source
            set y_via [snap [expr {$cy - $w / 2.0 + 0.16}]]
            lappend stubs [list [snap [expr {$cx - $half}]] $y_via [dict get $track_y $drain] $drain]
            lappend stubs [list [snap [expr {$cx + $half}]] $y_via [dict get $track_y $source] $source]
        }
        lappend stubs [list [snap [expr {$x_left - $ring_clear_x / 2.0}]] [snap $ring_bottom] [dict get $track_y $rail] $rail]

        # top channel: gates
        set track_y {}
        set k 0
        foreach net $top_nets {
            dict set track_y $net [snap [expr {$ring_top + $first_track + $k * $track_pitch}]]
            incr k
        }
        dict set channel_nets top_$row $track_y
        foreach finger $row_fingers {
            set cx [dict get $finger cx]
            set gy [snap [expr {[dict get $finger gy] + 0.045}]]
            set gate [lindex [dict get $finger nets] 1]
            lappend stubs [list $cx $gy [dict get $track_y $gate] $gate]
        }

        set y_cursor [expr {$ring_top + $first_track + ([llength $top_nets] - 1) * $track_pitch + $row_gap + $track_pitch}]
    }

    # nets in more than one channel, and every port, get a vertical trunk
    set ports [::scuvi::cells::ports $cell]
    set appearances {}
    dict for {channel track_y} $channel_nets {
        dict for {net y} $track_y {
            dict lappend appearances $net $y
        }
    }
    set x_rings 0.0
    foreach ring $rings {
        if {[dict get $ring x1] > $x_rings} {set x_rings [dict get $ring x1]}
    }
    set trunks {}
    set k 0
    foreach net [concat $ports [lsort [dict keys $appearances]]] {
        if {[dict exists $trunks $net]} continue
        if {![dict exists $appearances $net]} {
            error "layout: port $net of $cell reaches no device"
        }
        set ys [lsort -real [dict get $appearances $net]]
        if {$net ni $ports && [llength $ys] < 2} continue
        set x [snap [expr {$x_rings + $trunk_clear + $k * $track_pitch}]]
        dict set trunks $net [list $x $ys]
        incr k
    }

    # tracks run from their leftmost stub to the trunk
    set tracks {}
    dict for {channel track_y} $channel_nets {
        dict for {net y} $track_y {
            set xs {}
            foreach stub $stubs {
                lassign $stub x y_from y_to stub_net
                if {$stub_net eq $net && $y_to == $y} {lappend xs $x}
            }
            if {[dict exists $trunks $net]} {
                lappend xs [lindex [dict get $trunks $net] 0]
            }
            set xs [lsort -real $xs]
            lappend tracks [list [lindex $xs 0] [lindex $xs end] $y $net]
        }
    }

    set x_min 1e9
    set y_min 1e9
    set x_max -1e9
    set y_max -1e9
    foreach ring $rings {
        set x_min [expr {min($x_min, [dict get $ring x0] - 0.6)}]
        set y_min [expr {min($y_min, [dict get $ring y0] - 0.6)}]
        set x_max [expr {max($x_max, [dict get $ring x1] + 0.6)}]
        set y_max [expr {max($y_max, [dict get $ring y1] + 0.6)}]
    }
    foreach track $tracks {
        lassign $track xa xb y
        set x_min [expr {min($x_min, $xa - 0.16)}]
        set x_max [expr {max($x_max, $xb + 0.16)}]
        set y_min [expr {min($y_min, $y - 0.16)}]
        set y_max [expr {max($y_max, $y + 0.16)}]
    }
    return [dict create cell $cell fingers $fingers rings $rings stubs $stubs \
        tracks $tracks trunks $trunks bbox [list $x_min $y_min $x_max $y_max]]
}

# Area in um2 of the placed cell's bounding box.
proc ::scuvi::layout::area {placement} {
    lassign [dict get $placement bbox] x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

proc ::scuvi::layout::box_command {x0 y0 x1 y1} {
    return "box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um"
}

# A metal1 to metal2 via with both metals padded around the cut.
proc ::scuvi::layout::via_commands {x y} {
    variable via_pad
    variable via_cut
    set p [expr {$via_pad / 2.0}]
    set c [expr {$via_cut / 2.0}]
    return [list \
        [box_command [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]] \
        "paint metal1" "paint metal2" \
        [box_command [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]] \
        "paint via1"]
}

# Magic Tcl script that draws the placed cell and writes its GDS.
proc ::scuvi::layout::script {placement gds_path} {
    variable track_width
    variable via_pad
    set cell [dict get $placement cell]
    set lines {}
    lappend lines "# generated by lib/layout.tcl (bin/scuvi layout)"
    lappend lines "drc off"
    lappend lines "snap internal"
    lappend lines "tech unlock *"

    # Each device size is drawn once into its own cell by the kit's generator.
    # The generator centres its bounding box, not its diffusion, so the
    # diffusion centre is measured and used as the placing point. The
    # generator draws wrongly unless Magic works in internal units, so the
    # placing point stays in internal units (5 nm).
    lappend lines {proc scuvi_device {name generator parameters} {
    load $name -force
    box values 0 0 0 0
    ${generator}_draw [dict merge [${generator}_defaults] $parameters]
    box values -4000 -4000 4000 4000
    select clear
    select area ndiff,ndiffc,pdiff,pdiffc
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4} {
        error "no diffusion drawn in $name"
    }
    save $name
    lassign $bounds x0 y0 x1 y1
    if {($x0 + $x1) % 2 || ($y0 + $y1) % 2} {
        error "diffusion of $name has no centre on the grid"
    }
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}}

    # device cells
    set device_cells {}
    foreach finger [dict get $placement fingers] {
        set model [dict get $finger model]
        set w [dict get $finger w]
        set l [dict get $finger l]
        set name [string map {. p} "${cell}_${model}_w${w}_l${l}"]
        if {[dict exists $device_cells $name]} continue
        dict set device_cells $name 1
        lappend lines "set centre($name) \[scuvi_device $name sky130::sky130_fd_pr__$model {w $w l $l nf 1 m 1 guard 0 topc 1 botc 0}\]"
    }
    lappend lines "load $cell -force"

    # fingers
    foreach finger [dict get $placement fingers] {
        set model [dict get $finger model]
        set name [string map {. p} "${cell}_${model}_w[dict get $finger w]_l[dict get $finger l]"]
        lappend lines "box values 0 0 0 0"
        set x [expr {round([dict get $finger cx] * 200)}]
        set y [expr {round([dict get $finger cy] * 200)}]
        lappend lines "getcell $name child {*}\$centre($name) parent $x $y"
    }

    # guard rings from the kit's ring generator
    foreach ring [dict get $placement rings] {
        set x0 [dict get $ring x0]
        set y0 [dict get $ring y0]
        set x1 [dict get $ring x1]
        set y1 [dict get $ring y1]
        set cx [snap [expr {($x0 + $x1) / 2.0}]]
        set cy [snap [expr {($y0 + $y1) / 2.0}]]
        if {[dict get $ring kind] eq "n"} {
            set tap {plus_diff_type psd plus_contact_type psc sub_type psub}
        } else {
            set tap {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
            lappend lines [box_command [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]]
            lappend lines "paint nwell"
        }
        lappend lines "# guard ring of row [dict get $ring row]"
        lappend lines [box_command $cx $cy $cx $cy]
        lappend lines "sky130::guard_ring [snap [expr {$x1 - $x0}]] [snap [expr {$y1 - $y0}]] \[dict merge \$sky130::ruleset {$tap full_metal 1 viagb 100 viagt 0 viagl 0 viagr 0}\]"
    }

    # stubs in metal2 from each terminal to its track
    set half [expr {$via_pad / 2.0}]
    foreach stub [dict get $placement stubs] {
        lassign $stub x y_from y_to net
        lappend lines {*}[via_commands $x $y_from]
        lappend lines [box_command [expr {$x - $half}] [expr {min($y_from, $y_to) - $half}] [expr {$x + $half}] [expr {max($y_from, $y_to) + $half}]]
        lappend lines "paint metal2"
        lappend lines {*}[via_commands $x $y_to]
    }

    # tracks in metal1
    set w [expr {$track_width / 2.0}]
    foreach track [dict get $placement tracks] {
        lassign $track xa xb y net
        lappend lines [box_command [expr {$xa - $half}] [expr {$y - $w}] [expr {$xb + $half}] [expr {$y + $w}]]
        lappend lines "paint metal1"
    }

    # trunks in metal2, port labels on them
    set ports [::scuvi::cells::ports $cell]
    dict for {net trunk} [dict get $placement trunks] {
        lassign $trunk x ys
        set ya [lindex $ys 0]
        set yb [lindex $ys end]
        lappend lines [box_command [expr {$x - $half}] [expr {$ya - $half}] [expr {$x + $half}] [expr {$yb + $half}]]
        lappend lines "paint metal2"
        foreach y [lsort -unique -real $ys] {
            lappend lines {*}[via_commands $x $y]
        }
        if {$net in $ports} {
            lappend lines [box_command [expr {$x - $half}] [expr {$ya - $half}] [expr {$x + $half}] [expr {$ya + $half}]]
            lappend lines "label $net FreeSans 0.2 0 0 0 c metal2"
            lappend lines "port make [expr {[lsearch $ports $net] + 1}]"
        }
    }

    lappend lines "select top cell"
    lappend lines "save $cell"
    lappend lines "gds write $gds_path"
    lappend lines "quit -noprompt"
    return [join $lines \n]\n
}

# auto_execok keeps what it found once, so PATH is searched afresh each time.
proc ::scuvi::layout::on_path {program} {
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder $program]]} {
            return 1
        }
    }
    return 0
}

# Writes the Magic script of a cell and runs Magic on it in the output folder.
proc ::scuvi::layout::build {sizes cell out_dir} {
    file mkdir $out_dir
    set placement [place $sizes $cell]
    set gds [file join [file normalize $out_dir] $cell.gds]
    file delete -force $gds

    # Magic loads a cell from disk if it finds one, so every view of this cell goes first
    foreach old [glob -nocomplain -directory $out_dir $cell.mag ${cell}_*.mag] {
        file delete $old
    }
    set script_path [file join $out_dir $cell.tcl]
    set channel [open $script_path w]
    puts -nonewline $channel [script $placement $gds]
    close $channel

    if {![info exists ::env(PDK_ROOT)]} {
        error "layout: PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "layout: no Magic set-up at $rc"
    }
    if {![on_path magic]} {
        error "layout: magic is not on PATH"
    }
    set log [file join $out_dir $cell.magic.log]
    set here [pwd]
    cd $out_dir
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file tail $script_path] < /dev/null > [file tail $log] 2>@1} message]
    cd $here
    if {$status} {
        error "layout: Magic failed on $script_path, see $log"
    }
    set text [read [set f [open $log r]]][close $f]
    foreach line [split $text \n] {
        if {[regexp {^Error|error while reading|invalid command name|can't read} $line]} {
            error "layout: Magic reported '$line' on $script_path"
        }
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        error "layout: Magic wrote no GDS for $cell"
    }
    return [dict create gds $gds area [area $placement]]
}

proc ::scuvi::layout::main {root args} {
    set usage "usage: scuvi layout ?--sizes FILE? ?--out DIR? ?--cell CELL?"
    if {[catch {::scuvi::options::parse layout [dict create \
            --sizes [file join $root design vi_converter.sizes] \
            --out [file join $root build layout] \
            --cell {}] $args} options]} {
        error "$options; $usage"
    }
    set sizes_path [dict get $options --sizes]
    set out_dir [dict get $options --out]
    set cells [::scuvi::cells::drawn]
    if {[dict get $options --cell] ne ""} {
        set cells [list [dict get $options --cell]]
        if {$cells ni [::scuvi::cells::drawn]} {
            error "layout: --cell $cells is not a drawn cell; the drawn cells are [join [::scuvi::cells::drawn] {, }]"
        }
    }
    set sizes [::scuvi::sizes::read $sizes_path]
    foreach cell $cells {
        set result [build $sizes $cell $out_dir]
        puts "$cell: [dict get $result gds], predicted area [format %.1f [dict get $result area]] um2"
    }
}

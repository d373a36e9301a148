package provide scuvi::tables 0.1
package require scuvi::ngspice
package require scuvi::corners
package require scuvi::options

namespace eval ::scuvi::tables {
    namespace export saturated unit_width library section_lines models kit_files kit_checksum deck signature build load lookup curve table main
    variable flavours {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable lengths {0.5 1 2 4}
    variable drain_voltages {0.1 0.3 0.9 1.8}
    # The drain sweep reaches the supply and the body sweep 1.2 V, because the input devices
    # of both cells see that much at the ends of the common-mode range.
    variable body_voltages {0 0.3 0.6 0.9 1.2}
    variable gate_step 0.01
    variable gate_points 181
    # finger width of each flavour, as the layout draws it
    variable unit_widths {nfet_01v8 1 nfet_01v8_lvt 1 pfet_01v8 2 pfet_01v8_lvt 2}
    variable quantities {id gm gds gmbs vth vdsat cgg}
    variable columns {l_um vds vsb vgs id_per_um gm_per_um gds_per_um gmb_per_um vth vdsat cgg_per_um}
    variable format 1
    variable loaded
    variable checked
    array set loaded {}
    array set checked {}
}

proc ::scuvi::tables::unit_width {flavour} {
    variable unit_widths
    if {![dict exists $unit_widths $flavour]} {
        error "tables: no table for the flavour $flavour"
    }
    return [dict get $unit_widths $flavour]
}

proc ::scuvi::tables::is_pmos {flavour} {
    return [string match p* $flavour]
}

# A point outside a table is an outcome that the search weighs, not a fault, so its refusal
# carries the error code SCUVI RANGE, which the search catches alone.
proc ::scuvi::tables::out_of_range {message} {
    return -code error -errorcode {SCUVI RANGE} $message
}

# The kit's combined model library, through PDK_ROOT.
proc ::scuvi::tables::library {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "tables: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "tables: no kit $kit under PDK_ROOT, for $path cannot be read"
    }
    return $path
}

proc ::scuvi::tables::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The files that one .include line names, relative to the including file.
proc ::scuvi::tables::included {path text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set file [file normalize [file join [file dirname $path] $name]]
            if {![file readable $file]} {
                error "tables: $path includes $name, which cannot be read"
            }
            lappend found $file
        }
    }
    return $found
}

# The lines of one section of the kit library, from after its .lib line to before its .endl
# line, with every .include path made absolute. A deck carries these lines in place of the .lib
# line: for a .lib line ngspice 45 reads the includes of every section of the library, which
# took 3.4 s of the 3.8 s of CPU of one table run (README, section Sizing engine).
proc ::scuvi::tables::section_lines {library section} {
    set lines [split [read_text $library] \n]
    set start [lsearch -regexp $lines "(?i)^\\.lib\\s+[string map {. \\.} $section]\\s*\$"]
    if {$start < 0} {
        error "tables: $library has no section $section"
    }
    set end [lsearch -start $start -regexp $lines "(?i)^\\.endl\\s+[string map {. \\.} $section]\\s*\$"]
    if {$end < 0} {
        error "tables: section $section of $library has no .endl line"
    }
    set folder [file dirname [file normalize $library]]
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            error "tables: section $section of $library holds a .lib line, which is not expanded: $line"
        }
        if {[regexp -nocase {^\s*\.inc} $line]} {
            if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
                error "tables: section $section of $library has an include line that is not read: $line"
            }
            set line ".include [file normalize [file join $folder $name]]"
        }
        lappend found $line
    }
    return $found
}

# The model and temperature lines of one corner, the section of the kit's library written out.
proc ::scuvi::tables::models {corner {library ""}} {
    if {$library eq ""} {
        set library [library]
    }
    set section [dict get $corner process]
    return [list "* the section $section of $library" {*}[section_lines $library $section] \
        ".temp [dict get $corner temp]"]
}

# The kit file and every file that its section includes, at any depth, in the order met.
proc ::scuvi::tables::kit_files {library section} {
    set files [list [file normalize $library]]
    set queue [included $library [join [section_lines $library $section] \n]]
    while {[llength $queue]} {
        set queue [lassign $queue file]
        if {$file in $files} continue
        lappend files $file
        lappend queue {*}[included $file [read_text $file]]
    }
    return $files
}

# One SHA-256 over the SHA-256 of each kit file, so that a change in any model file shows.
proc ::scuvi::tables::kit_checksum {library section} {
    set files [kit_files $library $section]
    if {[catch {exec sha256sum {*}$files} sums]} {
        error "tables: sha256sum failed on the kit files: $sums"
    }
    set lines {}
    foreach line [split $sums \n] {
        lappend lines [lindex $line 0]
    }
    if {[llength $lines] != [llength $files]} {
        error "tables: sha256sum gave [llength $lines] sums for [llength $files] kit files"
    }
    return [lindex [exec sha256sum << [join $lines \n]] 0]
}

# Everything that shapes a table, on one line, so that a changed sweep forces a rebuild.
proc ::scuvi::tables::signature {flavour corner} {
    variable lengths
    variable drain_voltages
    variable body_voltages
    variable gate_step
    variable gate_points
    variable format
    return [list format $format flavour $flavour process [dict get $corner process] \
        temp [dict get $corner temp] width [unit_width $flavour] lengths $lengths vds $drain_voltages \
        vsb $body_voltages vgs_step $gate_step vgs_points $gate_points]
}

# The curves of a table as {l vds vsb} triples, in the order of the deck's devices.
proc ::scuvi::tables::curves {} {
    variable lengths
    variable drain_voltages
    variable body_voltages
    set found {}
    foreach l $lengths {
        foreach vds $drain_voltages {
            foreach vsb $body_voltages {
                lappend found [list $l $vds $vsb]
            }
        }
    }
    return $found
}

proc ::scuvi::tables::vector {flavour index quantity} {
    return "@m.x$index.msky130_fd_pr__$flavour\[$quantity\]"
}

# One deck sweeps VGS on every curve at once. The source of each device is at ground and the
# PMOS deck runs every voltage negative.
proc ::scuvi::tables::deck {flavour corner library} {
    variable flavours
    variable quantities
    variable gate_step
    variable gate_points
    if {$flavour ni $flavours} {
        error "tables: no table for the flavour $flavour"
    }
    set sign [expr {[is_pmos $flavour] ? -1 : 1}]
    set lines [list \
        "gm/ID sweep of sky130_fd_pr__$flavour, [dict get $corner name]" \
        "* generated by lib/tables.tcl (bin/scuvi tables)" \
        {*}[models $corner $library] \
        "" \
        "vg g 0 0"]
    set saves {}
    set index 0
    foreach curve [curves] {
        lassign $curve l vds vsb
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * $vds}]"
        lappend lines "vb$index b$index 0 [expr {-$sign * $vsb}]"
        lappend lines "x$index d$index g 0 b$index sky130_fd_pr__$flavour w=[unit_width $flavour] l=$l nf=1"
        foreach quantity $quantities {
            lappend saves [vector $flavour $index $quantity]
        }
    }
    set stop [expr {$sign * $gate_step * ($gate_points - 1)}]
    lappend lines "" ".control" "save [join $saves]" \
        "dc vg 0 [format %.6g $stop] [format %.6g [expr {$sign * $gate_step}]]" \
        "set wr_singlescale" "wrdata table.dat [join $saves]" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::scuvi::tables::path {folder flavour corner} {
    return [file join $folder [dict get $corner name] $flavour.tab]
}

# The header lines of a table file, or an empty list when there is no readable file.
proc ::scuvi::tables::header {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set lines {}
    while {[gets $channel line] >= 0 && [string match "#*" $line]} {
        lappend lines $line
    }
    close $channel
    return $lines
}

# Why a table whose header is current cannot be used, such as a body cut short or garbled,
# or an empty string when it loads. Only the refusal of the table by load is caught.
proc ::scuvi::tables::fault {path} {
    if {[catch {load $path} message options]} {
        set prefix "tables: $path "
        if {![string equal -length [string length $prefix] $prefix $message]} {
            return -options $options $message
        }
        return [string range $message [string length "tables: "] end]
    }
    return {}
}

proc ::scuvi::tables::header_lines {flavour corner library checksum} {
    variable columns
    return [list \
        "# gm/ID table of sky130_fd_pr__$flavour, generated by lib/tables.tcl (bin/scuvi tables)" \
        "# kit $library section [dict get $corner process]" \
        "# kit_sha256 $checksum" \
        "# corner [dict get $corner name] temp [dict get $corner temp]" \
        "# sweep [signature $flavour $corner]" \
        "# per um of width, one finger of [unit_width $flavour] um; id in A, gm gds gmb in S, v in V, cgg in F" \
        "# columns $columns"]
}

# Turns the sweep that ngspice wrote into a table file, per um of width and in magnitudes.
proc ::scuvi::tables::convert {data flavour corner header target} {
    variable quantities
    variable gate_step
    variable gate_points
    set width [unit_width $flavour]
    set expected [expr {1 + [llength [curves]] * [llength $quantities]}]
    set rows {}
    foreach line [split [read_text $data] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            error "tables: $data has a row of [llength $fields] fields, not $expected"
        }
        lappend rows $fields
    }
    if {[llength $rows] != $gate_points} {
        error "tables: $data holds [llength $rows] rows, not $gate_points"
    }
    set out [list {*}$header]
    set index 0
    foreach curve [curves] {
        set first [expr {1 + $index * [llength $quantities]}]
        incr index
        set k 0
        foreach row $rows {
            set vgs [expr {abs([lindex $row 0])}]
            if {abs($vgs - $k * $gate_step) > 1e-6} {
                error "tables: $data row [expr {$k + 1}] is at VGS = $vgs, not [expr {$k * $gate_step}]"
            }
            set values [list {*}$curve [format %.4f $vgs]]
            set q 0
            foreach quantity $quantities {
                set value [expr {abs([lindex $row [expr {$first + $q}]])}]
                if {$quantity ni {vth vdsat}} {
                    set value [expr {$value / $width}]
                }
                lappend values [format %.6e $value]
                incr q
            }
            lappend out [join $values]
            incr k
        }
    }
    set scratch $target.new
    file mkdir [file dirname $target]
    set channel [open $scratch w]
    puts $channel [join $out \n]
    close $channel
    file rename -force $scratch $target
}

# Builds every table that is missing or stale, at most `processes` ngspice runs at once.
# Returns the number of ngspice runs.
proc ::scuvi::tables::build {folder corners processes {kit sky130A}} {
    variable flavours
    variable gate_points
    set library [library $kit]
    set checksums [dict create]
    set jobs {}
    set pending {}
    foreach corner $corners {
        set section [dict get $corner process]
        if {![dict exists $checksums $section]} {
            dict set checksums $section [kit_checksum $library $section]
        }
        foreach flavour $flavours {
            set target [path $folder $flavour $corner]
            set header [header_lines $flavour $corner $library [dict get $checksums $section]]
            if {[header $target] eq $header} {
                set fault [fault $target]
                if {$fault eq ""} continue
                puts "tables: $fault; it is swept again"
            }
            set run [file join $folder runs [dict get $corner name]_$flavour]
            file delete -force $run
            set deck [file join $run $flavour.sp]
            file mkdir $run
            set channel [open $deck w]
            puts -nonewline $channel [deck $flavour $corner $library]
            close $channel
            lappend jobs [list $deck $run -data [list table.dat $gate_points]]
            lappend pending [list [file join $run table.dat] $flavour $corner $header $target]
        }
    }
    if {[llength $jobs] == 0} {
        return 0
    }
    if {[catch {::scuvi::ngspice::batch $jobs $processes} message]} {
        error "tables: $message"
    }
    foreach entry $pending {
        convert {*}$entry
    }
    return [llength $jobs]
}

# Reads a table file into a dict: flavour, corner, lengths, drain and body voltages, and
# curves, a dict of "l vds vsb" to the columns vgs id gm gds gmb vth vdsat cgg as lists.
proc ::scuvi::tables::load {path} {
    variable loaded
    variable columns
    variable gate_points
    variable gate_step
    if {![file readable $path]} {
        error "tables: no table at $path; run bin/scuvi tables"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists loaded($path)] && [lindex $loaded($path) 0] eq $stamp} {
        return [lindex $loaded($path) 1]
    }

    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set header {}
    set curves [dict create]
    set keys {}
    set line_number 0
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        incr line_number
        if {[string match "#*" $line]} {
            lappend header $line
            continue
        }
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "tables: $path line $line_number holds [llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "tables: $path line $line_number holds $field, which is not a number"
            }
        }
        lassign $fields l vds vsb vgs id gm gds gmb vth vdsat cgg
        set key [list [expr {double($l)}] [expr {double($vds)}] [expr {double($vsb)}]]
        if {![info exists data($key,vgs)]} {
            lappend keys $key
        }
        foreach name {vgs id gm gds gmb vth vdsat cgg} {
            lappend data($key,$name) [set $name]
        }
    }
    foreach key $keys {
        set values [dict create]
        foreach name {vgs id gm gds gmb vth vdsat cgg} {
            dict set values $name $data($key,$name)
        }
        dict set curves $key $values
    }

    set flavour {}
    set corner {}
    set sweep {}
    foreach line $header {
        regexp {^# gm/ID table of sky130_fd_pr__(\S+),} $line -> flavour
        regexp {^# corner (\S+)} $line -> corner
        regexp {^# sweep (.*)$} $line -> sweep
        if {[regexp {^# columns (.*)$} $line -> given] && $given ne $columns} {
            error "tables: $path has the columns $given, not $columns"
        }
    }
    if {$flavour eq "" || $corner eq "" || $sweep eq ""} {
        error "tables: $path lacks the header that names its device, corner and sweep"
    }
    if {[dict size $curves] == 0} {
        error "tables: $path holds no row"
    }
    set lengths {}
    set drains {}
    set bodies {}
    dict for {key values} $curves {
        lassign $key l vds vsb
        foreach {list value} [list lengths $l drains $vds bodies $vsb] {
            if {$value ni [set $list]} {lappend $list $value}
        }
        set vgs [dict get $values vgs]
        if {[llength $vgs] != $gate_points} {
            error "tables: $path holds [llength $vgs] rows at L = $l, VDS = $vds, VSB = $vsb, not $gate_points"
        }
        set k 0
        foreach value $vgs {
            if {abs($value - $k * $gate_step) > 1e-6} {
                error "tables: $path has VGS = $value in row [expr {$k + 1}] at L = $l, VDS = $vds, VSB = $vsb"
            }
            incr k
        }
    }
    set lengths [lsort -real $lengths]
    set drains [lsort -real $drains]
    set bodies [lsort -real $bodies]
    if {[dict size $curves] != [llength $lengths] * [llength $drains] * [llength $bodies]} {
        error "tables: $path lacks some curves of its grid"
    }
    if {[catch {dict get $sweep lengths} swept_lengths] || [catch {dict get $sweep vds} swept_drains]
            || [catch {dict get $sweep vsb} swept_bodies]} {
        error "tables: $path has a sweep line that cannot be read"
    }
    foreach {name held swept} [list lengths $lengths $swept_lengths VDS $drains $swept_drains VSB $bodies $swept_bodies] {
        if {[llength $held] != [llength $swept]} {
            error "tables: $path holds the $name [join $held {, }], not the [join $swept {, }] of its sweep"
        }
        foreach a $held b [lsort -real $swept] {
            if {abs($a - $b) > 1e-9} {
                error "tables: $path holds the $name [join $held {, }], not the [join $swept {, }] of its sweep"
            }
        }
    }
    set table [dict create path $path stamp $stamp flavour $flavour corner $corner \
        lengths $lengths drains $drains bodies $bodies curves $curves]
    set loaded($path) [list $stamp $table]
    return $table
}

# The two grid values about a value and the weight of the upper one.
proc ::scuvi::tables::bracket {grid value name path} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        out_of_range "tables: $name = $value is outside the table's $low to $high V ($path)"
    }
    for {set i 0} {$i < [llength $grid] - 1} {incr i} {
        set a [lindex $grid $i]
        set b [lindex $grid $i+1]
        if {$value <= $b + 1e-9} {
            return [list $a $b [expr {max(0.0, min(1.0, ($value - $a) / ($b - $a)))}]]
        }
    }
    return [list $low $low 0.0]
}

# Every figure of one curve at a fractional row index.
proc ::scuvi::tables::at_index {curve i f} {
    set j [expr {min($i + 1, [llength [dict get $curve vgs]] - 1)}]
    foreach name {vgs id gm gds gmb vth vdsat cgg} {
        set a($name) [lindex [dict get $curve $name] $i]
        set b($name) [lindex [dict get $curve $name] $j]
    }
    set id [expr {exp([mix [expr {log($a(id))}] [expr {log($b(id))}] $f])}]
    set gm_id [mix [expr {$a(gm) / $a(id)}] [expr {$b(gm) / $b(id)}] $f]
    return [dict create \
        vgs [mix $a(vgs) $b(vgs) $f] \
        id_per_um $id \
        gm_id $gm_id \
        gm_per_um [expr {$gm_id * $id}] \
        gds_id [mix [expr {$a(gds) / $a(id)}] [expr {$b(gds) / $b(id)}] $f] \
        gmb_gm [mix [expr {$a(gmb) / $a(gm)}] [expr {$b(gmb) / $b(gm)}] $f] \
        vth [mix $a(vth) $b(vth) $f] \
        vdsat [mix $a(vdsat) $b(vdsat) $f] \
        cgg_per_um [mix $a(cgg) $b(cgg) $f]]
}

proc ::scuvi::tables::mix {x y f} {
    return [expr {$x + $f * ($y - $x)}]
}

# One curve at a given VGS, current density or gm/ID.
proc ::scuvi::tables::on_curve {curve by value where} {
    set vgs [dict get $curve vgs]
    set count [llength $vgs]
    switch -- $by {
        vgs {
            set low [lindex $vgs 0]
            set high [lindex $vgs end]
            if {$value < $low || $value > $high} {
                out_of_range "tables: VGS = $value is outside the table's $low to $high V ($where)"
            }
            set step [expr {([lindex $vgs end] - $low) / ($count - 1)}]
            set i [expr {min($count - 2, int(floor(($value - $low) / $step)))}]
            return [at_index $curve $i [expr {($value - [lindex $vgs $i]) / $step}]]
        }
        density {
            set id [dict get $curve id]
            if {$value < [lindex $id 0] || $value > [lindex $id end]} {
                out_of_range "tables: ID/W = $value A/um is outside the table's [lindex $id 0] to [lindex $id end] ($where)"
            }
            for {set i 0} {$i < $count - 1} {incr i} {
                set a [lindex $id $i]
                set b [lindex $id $i+1]
                if {$b <= $a} {
                    error "tables: ID falls with VGS at [lindex $vgs $i] V ($where)"
                }
                if {$value <= $b} {
                    return [at_index $curve $i [expr {(log($value) - log($a)) / (log($b) - log($a))}]]
                }
            }
        }
        gm_id {
            set ratios [lmap gm [dict get $curve gm] id [dict get $curve id] {expr {$gm / $id}}]
            set peak 0
            for {set i 1} {$i < $count} {incr i} {
                if {[lindex $ratios $i] > [lindex $ratios $peak]} {
                    set peak $i
                }
            }
            set top [lindex $ratios $peak]
            set bottom [lindex $ratios end]
            if {$value > $top || $value < $bottom} {
                out_of_range "tables: gm/ID = $value /V is outside the table's [format %.4g $bottom] to [format %.4g $top] /V ($where)"
            }
            for {set i $peak} {$i < $count - 1} {incr i} {
                set a [lindex $ratios $i]
                set b [lindex $ratios $i+1]
                if {$value <= $a && $value >= $b && $a > $b} {
                    return [at_index $curve $i [expr {($a - $value) / ($a - $b)}]]
                }
            }
        }
        default {
            error "tables: look up by vgs, density or gm_id, not $by"
        }
    }
    out_of_range "tables: $by = $value is not reached on the curve ($where)"
}

# The curves about a point of length l, VDS and VSB with their weights, as a list of
# weight curve pairs whose weights add up to 1.
proc ::scuvi::tables::recipe {table l vds vsb} {
    set path [dict get $table path]
    set length {}
    foreach drawn [dict get $table lengths] {
        if {abs($drawn - $l) < 1e-9} {
            set length $drawn
        }
    }
    if {$length eq ""} {
        error "tables: L = $l um is not one of the table's lengths [dict get $table lengths] ($path)"
    }
    lassign [bracket [dict get $table drains] $vds VDS $path] d0 d1 fd
    lassign [bracket [dict get $table bodies] $vsb VSB $path] b0 b1 fb
    set parts {}
    foreach {vd wd} [list $d0 [expr {1 - $fd}] $d1 $fd] {
        foreach {vb wb} [list $b0 [expr {1 - $fb}] $b1 $fb] {
            set weight [expr {$wd * $wb}]
            if {$weight > 0} {
                lappend parts $weight [dict get $table curves [list $length $vd $vb]]
            }
        }
    }
    return $parts
}

# Every figure of the mixed curve at one row index, ID in log and the ratios to ID and gm
# mixed, as the whole curve mixes them.
proc ::scuvi::tables::mixed_row {parts i} {
    foreach name {log_id gm_id gds_id gmb_gm vth vdsat cgg} {
        set sum($name) 0.0
    }
    foreach {weight part} $parts {
        set id [lindex [dict get $part id] $i]
        set gm [lindex [dict get $part gm] $i]
        set sum(log_id) [expr {$sum(log_id) + $weight * log($id)}]
        set sum(gm_id) [expr {$sum(gm_id) + $weight * $gm / $id}]
        set sum(gds_id) [expr {$sum(gds_id) + $weight * [lindex [dict get $part gds] $i] / $id}]
        set sum(gmb_gm) [expr {$sum(gmb_gm) + $weight * [lindex [dict get $part gmb] $i] / $gm}]
        foreach name {vth vdsat cgg} {
            set sum($name) [expr {$sum($name) + $weight * [lindex [dict get $part $name] $i]}]
        }
    }
    set id [expr {exp($sum(log_id))}]
    set gm [expr {$sum(gm_id) * $id}]
    return [dict create vgs [lindex [dict get [lindex $parts 1] vgs] $i] id $id gm $gm \
        gds [expr {$sum(gds_id) * $id}] gmb [expr {$sum(gmb_gm) * $gm}] \
        vth $sum(vth) vdsat $sum(vdsat) cgg $sum(cgg)]
}

# Two rows i and i + 1 of the mixed curve as a curve of their own.
proc ::scuvi::tables::mixed_pair {parts i} {
    set first [mixed_row $parts $i]
    set second [mixed_row $parts [expr {$i + 1}]]
    set pair {}
    dict for {name value} $first {
        dict set pair $name [list $value [dict get $second $name]]
    }
    return $pair
}

# One curve at length l, VDS and VSB. Between grid values the four curves about the point
# are mixed at each VGS, ID in log, so that a lookup by any of VGS, ID/W or gm/ID finds the
# same device.
proc ::scuvi::tables::curve {table l vds vsb} {
    set parts [recipe $table $l $vds $vsb]
    if {[llength $parts] == 2} {
        return [lindex $parts 1]
    }
    set count [llength [dict get [lindex $parts 1] vgs]]
    for {set i 0} {$i < $count} {incr i} {
        dict for {name value} [mixed_row $parts $i] {
            lappend columns($name) $value
        }
    }
    set result {}
    foreach name {vgs id gm gds gmb vth vdsat cgg} {
        dict set result $name $columns($name)
    }
    return $result
}

# A lookup by VGS or current density on a mixed curve, working out only the rows about the
# point: the row index from the VGS grid, or by bisection on ID, which rises with VGS on every
# curve of the tables.
proc ::scuvi::tables::on_parts {parts by value where} {
    set first [lindex $parts 1]
    set vgs [dict get $first vgs]
    set count [llength $vgs]
    if {$by eq "vgs"} {
        set low [lindex $vgs 0]
        set high [lindex $vgs end]
        if {$value < $low || $value > $high} {
            out_of_range "tables: VGS = $value is outside the table's $low to $high V ($where)"
        }
        set step [expr {($high - $low) / ($count - 1)}]
        set i [expr {min($count - 2, int(floor(($value - $low) / $step)))}]
        return [at_index [mixed_pair $parts $i] 0 [expr {($value - [lindex $vgs $i]) / $step}]]
    }
    foreach {weight part} $parts {
        rising $part $where
    }
    set bottom [dict get [mixed_row $parts 0] id]
    set top [dict get [mixed_row $parts [expr {$count - 1}]] id]
    if {$value < $bottom || $value > $top} {
        out_of_range "tables: ID/W = $value A/um is outside the table's $bottom to $top ($where)"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [mixed_row $parts $middle] id] >= $value} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set pair [mixed_pair $parts $low]
    lassign [dict get $pair id] a b
    return [at_index $pair 0 [expr {(log($value) - log($a)) / (log($b) - log($a))}]]
}

# Fails unless ID rises with VGS along the whole of one stored curve, checked once a curve.
proc ::scuvi::tables::rising {part where} {
    variable checked
    set key [dict get $part id]
    if {[info exists checked($key)]} {
        return
    }
    set id [dict get $part id]
    set vgs [dict get $part vgs]
    for {set i 0} {$i < [llength $id] - 1} {incr i} {
        if {[lindex $id $i+1] <= [lindex $id $i]} {
            error "tables: ID falls with VGS at [lindex $vgs $i] V ($where)"
        }
    }
    set checked($key) 1
}

# The figures of a device of the table's flavour at length l, VDS and VSB, where one of
# VGS, ID/W or gm/ID is given. Returns vgs, id_per_um, gm_id, gm_per_um, gds_id, gmb_gm,
# vth, vdsat and cgg_per_um.
proc ::scuvi::tables::lookup {table l vds vsb by value} {
    foreach {name number} [list L $l VDS $vds VSB $vsb $by $value] {
        if {![::scuvi::ngspice::is_number $number]} {
            error "tables: $name = $number is not a number"
        }
    }
    set where "[dict get $table flavour] at [dict get $table corner], L = $l, VDS = $vds, VSB = $vsb"
    set parts [recipe $table $l $vds $vsb]
    if {[llength $parts] == 2 || $by ni {vgs density}} {
        return [on_curve [curve $table $l $vds $vsb] $by $value $where]
    }
    return [on_parts $parts $by $value $where]
}

# The table of one flavour at one corner, from the tables folder.
proc ::scuvi::tables::table {folder flavour corner} {
    return [load [path $folder $flavour $corner]]
}

proc ::scuvi::tables::main {root args} {
    variable flavours
    set options [::scuvi::options::parse tables [dict create \
        --out [file join $root build tables] \
        --processes 2 \
        --kit sky130A \
        --limits [file join $root signoff vi_converter.limits.toml]] $args \
        "--out DIR --processes N --kit NAME --limits FILE"]
    set processes [::scuvi::options::count tables --processes [dict get $options --processes]]
    set corners [::scuvi::corners::read [dict get $options --limits]]
    set start [clock milliseconds]
    set runs [build [dict get $options --out] $corners $processes [dict get $options --kit]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set count [expr {[llength $corners] * [llength $flavours]}]
    puts [format "tables: %d of %d tables built by %d ngspice runs on %d processes in %.1f s" \
        $runs $count $runs $processes $seconds]
}

# As lookup, for a device that is saturated: a VDS above the top of the grid is taken at the
# top, where the figures move little with VDS. The device must be saturated there.
proc ::scuvi::tables::saturated {table l vds vsb by value} {
    set top [lindex [dict get $table drains] end]
    if {$vds <= $top} {
        return [lookup $table $l $vds $vsb $by $value]
    }
    set point [lookup $table $l $top $vsb $by $value]
    if {[dict get $point vdsat] >= $top} {
        out_of_range "tables: [dict get $table flavour] at [dict get $table corner] is not saturated at VDS = $top V, so VDS = $vds V cannot be taken there"
    }
    return $point
}

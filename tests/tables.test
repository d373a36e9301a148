package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tables [file join $root build tables]
set runs [file join $root build tests tables]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::tables
package require scuvi::corners
package require scuvi::ngspice

set corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
set flavours {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

proc corner {name} {
    foreach corner $::corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in the limits file"
}

proc real_path {flavour} {
    return [file join $::tables tt_025C_1v80 $flavour.tab]
}

proc real {flavour} {
    return [scuvi::tables::load [real_path $flavour]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the lines of the real nfet_01v8 table: 7 header lines, then one row a line
proc real_lines {} {
    return [split [string trimright [read_text [real_path nfet_01v8]] \n] \n]
}

proc damaged {name lines} {
    return [write_text [file join $::runs load $name.tab] "[join $lines \n]\n"]
}

proc deck_lines {flavour corner} {
    return [split [scuvi::tables::deck $flavour $corner [scuvi::tables::library]] \n]
}

# the sorted distinct values of the last field of every line that starts with prefix
proc sources {lines prefix} {
    set values {}
    foreach line [lsearch -all -inline -regexp $lines "^$prefix\\d+ "] {
        lappend values [lindex $line end]
    }
    return [lsort -real -unique $values]
}

# the names of the figures of point that are not between those of low and high
proc outside {low point high} {
    set found {}
    dict for {name value} $point {
        set a [dict get $low $name]
        set b [dict get $high $name]
        if {$value < min($a, $b) || $value > max($a, $b)} {
            lappend found $name
        }
    }
    return $found
}

proc gm_id_curve {table l vds vsb} {
    set curve [dict get $table curves [list $l $vds $vsb]]
    return [lmap gm [dict get $curve gm] id [dict get $curve id] {expr {$gm / $id}}]
}

# deck
test tables-deck-nmos "an NMOS deck carries the corner's models and temperature and sweeps upwards" -body {
    set lines [deck_lines nfet_01v8 [corner sf_n40C_1v80]]
    set devices [lsearch -all -inline -regexp $lines {^x\d+ }]
    set section [scuvi::tables::section_lines [scuvi::tables::library] sf]
    list [lindex $lines 0] [lindex $lines 2] \
        [expr {[lrange $lines 3 [expr {2 + [llength $section]}]] eq $section}] \
        [llength [lsearch -all -regexp $lines {(?i)^\s*\.lib}]] \
        [lsearch -inline $lines .temp*] [llength $devices] \
        [lsort -unique [lmap device $devices {lindex $device 5}]] \
        [lsort -real -unique [lmap device $devices {string range [lindex $device 7] 2 end}]] \
        [lsearch -inline $lines {dc vg *}] [sources $lines vd] [sources $lines vb]
} -result [list {gm/ID sweep of sky130_fd_pr__nfet_01v8, sf_n40C_1v80} \
    "* the section sf of [scuvi::tables::library]" 1 0 {.temp -40} 80 \
    sky130_fd_pr__nfet_01v8 {0.5 1 2 4} {dc vg 0 1.8 0.01} {0.1 0.3 0.9 1.8} {-1.2 -0.9 -0.6 -0.3 0}]

test tables-deck-pmos "a PMOS deck runs the gate sweep and the drains negative and the bulks positive" -body {
    set lines [deck_lines pfet_01v8_lvt [corner tt_025C_1v80]]
    list [lindex $lines 0] [lindex [lindex $lines 2] 3] [lsearch -inline $lines .temp*] \
        [llength [lsearch -all -regexp $lines {^x\d+ d\d+ g 0 b\d+ sky130_fd_pr__pfet_01v8_lvt }]] \
        [lsearch -inline $lines {dc vg *}] [sources $lines vd] [sources $lines vb]
} -result {{gm/ID sweep of sky130_fd_pr__pfet_01v8_lvt, tt_025C_1v80} tt {.temp 25} 80\
    {dc vg 0 -1.8 -0.01} {-1.8 -0.9 -0.3 -0.1} {0 0.3 0.6 0.9 1.2}}

test tables-deck-width "every device of a deck is one finger of the flavour's width" -body {
    lmap flavour $flavours {
        set width [scuvi::tables::unit_width $flavour]
        llength [lsearch -all -regexp [deck_lines $flavour [corner tt_025C_1v80]] " w=$width l=\[0-9.\]+ nf=1$"]
    }
} -result {80 80 80 80}

test tables-deck-flavour "a flavour outside the four fails" -body {
    scuvi::tables::deck nfet_05v0 [corner tt_025C_1v80] [scuvi::tables::library]
} -returnCodes error -result "tables: no table for the flavour nfet_05v0"

# kit
test tables-kit-missing "a kit that does not exist fails and names the path it looked for" -body {
    scuvi::tables::library nokit
} -returnCodes error \
    -result "tables: no kit nokit under PDK_ROOT, for [file join $pdk nokit libs.tech combined sky130.lib.spice] cannot be read"

test tables-kit-unset "an unset PDK_ROOT fails" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    scuvi::tables::library
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "tables: PDK_ROOT is not set"

test tables-kit-empty "an empty PDK_ROOT fails" -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    scuvi::tables::library
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "tables: PDK_ROOT is not set"

test tables-kit-files "the tt section reaches the kit file and more than 10 files, every one on disk" -body {
    set library [scuvi::tables::library]
    set files [scuvi::tables::kit_files $library tt]
    list [expr {[lindex $files 0] eq [file normalize $library]}] [expr {[llength $files] > 10}] \
        [expr {[llength [lsort -unique $files]] == [llength $files]}] \
        [lmap file $files {if {[file isfile $file]} continue; set file}]
} -result {1 1 1 {}}

test tables-kit-section-only "the tt section stops at its own .endl line, not at that of tt_mm" -body {
    set files [scuvi::tables::kit_files [scuvi::tables::library] tt]
    list [llength [lsearch -all $files */parameters_fet_tt.spice]] \
        [lsearch -all -inline $files */parameters_fet_sf.spice] [lsearch -all -inline $files */corners/ff.spice]
} -result {1 {} {}}

test tables-section-lines "a section's lines carry every include of the section, each an absolute path on disk" -body {
    set library [scuvi::tables::library]
    set lines [scuvi::tables::section_lines $library ss]
    set includes [lsearch -all -inline -regexp $lines {^\.include }]
    list [llength $includes] [lsearch -inline $includes *parameters_fet_ss.spice] \
        [lmap line $includes {if {[file readable [lindex $line 1]]} continue; set line}] \
        [lsearch -all -inline -regexp $lines {(?i)^\s*\.(lib|endl)}]
} -result [list 13 ".include [file join [file dirname [scuvi::tables::library]] continuous parameters_fet_ss.spice]" {} {}]

proc kit_case {name text} {
    return [write_text [file join $::runs kit $name.lib.spice] $text]
}

test tables-section-unended "a section without its .endl line fails" -body {
    scuvi::tables::section_lines [kit_case unended ".lib tt\n.param a=1\n.endl tt_mm\n"] tt
} -returnCodes error -match glob -result "tables: section tt of *unended.lib.spice has no .endl line"

test tables-section-garbled "an include line that is not read and a nested .lib line fail" -body {
    list [catch {scuvi::tables::section_lines [kit_case garbled ".lib tt\n.include a.spice b.spice\n.endl tt\n"] tt} one] $one \
        [catch {scuvi::tables::section_lines [kit_case nested ".lib tt\n.lib other.spice ff\n.endl tt\n"] tt} two] $two
} -match glob -result {1 {tables: section tt of *garbled.lib.spice has an include line that is not read: .include a.spice b.spice}\
    1 {tables: section tt of *nested.lib.spice holds a .lib line, which is not expanded: .lib other.spice ff}}

test tables-kit-section "a section the kit lacks fails" -body {
    scuvi::tables::kit_files [scuvi::tables::library] xx
} -returnCodes error -match glob -result "tables: *sky130.lib.spice has no section xx"

# rebuild rule
test tables-header-current "the real tt tables carry the header that build writes for the current kit" -body {
    set library [scuvi::tables::library]
    set checksum [scuvi::tables::kit_checksum $library tt]
    lmap flavour $flavours {
        expr {[scuvi::tables::header [real_path $flavour]] eq \
            [scuvi::tables::header_lines $flavour [corner tt_025C_1v80] $library $checksum]}
    }
} -result {1 1 1 1}

test tables-header-sweep "a changed sweep line or kit checksum makes the header stale" -body {
    set library [scuvi::tables::library]
    set checksum [scuvi::tables::kit_checksum $library tt]
    set expected [scuvi::tables::header_lines nfet_01v8 [corner tt_025C_1v80] $library $checksum]
    set lines [real_lines]
    set sweep [lsearch $lines "# sweep *"]
    set kit [lsearch $lines "# kit_sha256 *"]
    set step [damaged sweep [lreplace $lines $sweep $sweep [string map {"vgs_step 0.01" "vgs_step 0.02"} [lindex $lines $sweep]]]]
    set sum [damaged checksum [lreplace $lines $kit $kit "# kit_sha256 [string repeat 0 64]"]]
    list [expr {[scuvi::tables::header [damaged copy $lines]] eq $expected}] \
        [expr {[scuvi::tables::header $step] eq $expected}] \
        [expr {[scuvi::tables::header $sum] eq $expected}] \
        [scuvi::tables::header [file join $runs load none.tab]]
} -result {1 0 0 {}}

# One ngspice run of about 7 s: the three current copies must be left alone and the
# stale one rebuilt to the same text as the real table.
test tables-build-stale "build runs the one table whose sweep line differs, and then none" -body {
    set folder [file join $runs rebuild]
    set tt [corner tt_025C_1v80]
    foreach flavour $flavours {
        file mkdir [file join $folder tt_025C_1v80]
        file copy [real_path $flavour] [file join $folder tt_025C_1v80 $flavour.tab]
    }
    set stale [file join $folder tt_025C_1v80 pfet_01v8.tab]
    write_text $stale [string map {"vgs_step 0.01" "vgs_step 0.02"} [read_text $stale]]
    set first [scuvi::tables::build $folder [list $tt] 1]
    set second [scuvi::tables::build $folder [list $tt] 1]
    list $first $second [glob -tails -directory [file join $folder runs] *] \
        [lmap flavour $flavours {
            expr {[read_text [file join $folder tt_025C_1v80 $flavour.tab]] eq [read_text [real_path $flavour]]}
        }]
} -result {1 0 tt_025C_1v80_pfet_01v8 {1 1 1 1}}

# load
test tables-load "a real table loads with its device, corner and grid" -body {
    set table [scuvi::tables::table $tables pfet_01v8 [corner tt_025C_1v80]]
    list [dict get $table flavour] [dict get $table corner] [dict get $table lengths] \
        [dict get $table drains] [dict get $table bodies] [dict size [dict get $table curves]] \
        [llength [dict get [dict get $table curves] {1.0 0.9 0.3} vgs]]
} -result {pfet_01v8 tt_025C_1v80 {0.5 1.0 2.0 4.0} {0.1 0.3 0.9 1.8} {0.0 0.3 0.6 0.9 1.2} 80 181}

test tables-load-missing "a missing table fails and names the file" -body {
    scuvi::tables::load [file join $runs load missing.tab]
} -returnCodes error -result "tables: no table at [file join $runs load missing.tab]; run bin/scuvi tables"

test tables-load-cut-row "a table cut short inside a row fails and names the file" -body {
    set lines [real_lines]
    set last [lindex $lines 5007]
    set path [damaged cut_row [lreplace $lines 5007 end [string range $last 0 [expr {[string length $last] / 2}]]]]
    list [catch {scuvi::tables::load $path} message] [string match "tables: $path line 5008 holds * fields, not 11" $message]
} -result {1 1}

test tables-load-cut-curve "a table cut short inside a curve fails and names the file" -body {
    set path [damaged cut_curve [lrange [real_lines] 0 5006]]
    list [catch {scuvi::tables::load $path} message] $message
} -result [list 1 "tables: [file join $runs load cut_curve.tab] holds 113 rows at L = 1.0, VDS = 0.3, VSB = 0.6, not 181"]

# Cut after the last row of L = 0.5 um, the rows left form a whole grid of one length.
test tables-load-cut-length "a table cut short after a whole length fails and names the file" -body {
    set path [damaged cut_length [lrange [real_lines] 0 [expr {6 + 15 * 181}]]]
    list [catch {scuvi::tables::load $path} message] [string match "tables: $path *" $message]
} -result {1 1}

test tables-load-garbled "a table with a garbled number fails and names the file and line" -body {
    set lines [real_lines]
    set row [lindex $lines 107]
    set path [damaged garbled [lreplace $lines 107 107 [join [lreplace $row 4 4 2.6e-0.6]]]]
    scuvi::tables::load $path
} -returnCodes error -result "tables: [file join $runs load garbled.tab] line 108 holds 2.6e-0.6, which is not a number"

test tables-load-columns "a table with a wrong columns line fails and names the file" -body {
    set lines [real_lines]
    set index [lsearch $lines "# columns *"]
    set path [damaged columns [lreplace $lines $index $index \
        "# columns l_um vds vsb vgs id_per_um gds_per_um gm_per_um gmb_per_um vth vdsat cgg_per_um"]]
    scuvi::tables::load $path
} -returnCodes error -result "tables: [file join $runs load columns.tab] has the columns\
    l_um vds vsb vgs id_per_um gds_per_um gm_per_um gmb_per_um vth vdsat cgg_per_um, not\
    l_um vds vsb vgs id_per_um gm_per_um gds_per_um gmb_per_um vth vdsat cgg_per_um"

test tables-load-headless "a table lacking its header fails and names the file" -body {
    set path [damaged headless [lsearch -all -inline -not [real_lines] "#*"]]
    scuvi::tables::load $path
} -returnCodes error \
    -result "tables: [file join $runs load headless.tab] lacks the header that names its device, corner and sweep"

test tables-load-off-step "a row off the VGS step fails and names the file" -body {
    set lines [real_lines]
    set row [lindex $lines 107]
    set path [damaged off_step [lreplace $lines 107 107 [join [lreplace $row 3 3 1.0050]]]]
    scuvi::tables::load $path
} -returnCodes error -result "tables: [file join $runs load off_step.tab] has VGS = 1.0050 in row 101 at L = 0.5, VDS = 0.1, VSB = 0.0"

# lookup ranges
test tables-lookup-gm-id-high "a gm/ID above the table's peak fails" -body {
    set table [real nfet_01v8]
    set peak [tcl::mathfunc::max {*}[gm_id_curve $table 1.0 0.9 0.3]]
    scuvi::tables::lookup $table 1 0.9 0.3 gm_id [expr {1.01 * $peak}]
} -returnCodes error -match glob -result "tables: gm/ID = * /V is outside the table's * /V (nfet_01v8 at tt_025C_1v80, L = 1, VDS = 0.9, VSB = 0.3)"

test tables-lookup-gm-id-low "a gm/ID below the table's least value fails" -body {
    set table [real nfet_01v8]
    set least [tcl::mathfunc::min {*}[gm_id_curve $table 1.0 0.9 0.3]]
    scuvi::tables::lookup $table 1 0.9 0.3 gm_id [expr {0.99 * $least}]
} -returnCodes error -match glob -result "tables: gm/ID = * /V is outside the table's * /V (nfet_01v8 at tt_025C_1v80, L = 1, VDS = 0.9, VSB = 0.3)"

foreach {name vds vsb message} {
    vds-low 0.05 0.3 "VDS = 0.05 is outside the table's 0.1 to 1.8 V"
    vds-high 1.9 0.3 "VDS = 1.9 is outside the table's 0.1 to 1.8 V"
    vsb-low 0.9 -0.1 "VSB = -0.1 is outside the table's 0.0 to 1.2 V"
    vsb-high 0.9 1.5 "VSB = 1.5 is outside the table's 0.0 to 1.2 V"
} {
    test tables-lookup-$name "a $name outside the grid fails" -body {
        scuvi::tables::lookup [real nfet_01v8] 1 $vds $vsb gm_id 12
    } -returnCodes error -result "tables: $message ([real_path nfet_01v8])"
}

test tables-lookup-length "an L not in the list fails" -body {
    scuvi::tables::lookup [real nfet_01v8] 1.5 0.9 0.3 gm_id 12
} -returnCodes error -result "tables: L = 1.5 um is not one of the table's lengths 0.5 1.0 2.0 4.0 ([real_path nfet_01v8])"

test tables-lookup-numbers "a figure that is not a number fails" -body {
    set table [real nfet_01v8]
    lmap {l vds vsb value} {abc 0.9 0.3 12 1 {} 0.3 12 1 0.9 NaN 12 1 0.9 0.3 0.8V 1 0.9 0.3 Inf} {
        catch {scuvi::tables::lookup $table $l $vds $vsb gm_id $value} message
        set message
    }
} -result {{tables: L = abc is not a number} {tables: VDS =  is not a number} {tables: VSB = NaN is not a number}\
    {tables: gm_id = 0.8V is not a number} {tables: gm_id = Inf is not a number}}

test tables-lookup-by "a lookup by other than vgs, density or gm_id fails" -body {
    scuvi::tables::lookup [real nfet_01v8] 1 0.9 0.3 id 1e-6
} -returnCodes error -result "tables: look up by vgs, density or gm_id, not id"

# interpolation
test tables-between-vds "a VDS between grid values gives figures between those of the two curves" -body {
    set table [real nfet_01v8]
    set low [scuvi::tables::lookup $table 1 0.3 0.3 vgs 0.8]
    set high [scuvi::tables::lookup $table 1 0.9 0.3 vgs 0.8]
    set point [scuvi::tables::lookup $table 1 0.6 0.3 vgs 0.8]
    list [outside $low $point $high] [expr {[dict get $low id_per_um] != [dict get $high id_per_um]}]
} -result {{} 1}

test tables-between-vsb "a VSB between grid values gives figures between those of the two curves" -body {
    set table [real pfet_01v8]
    set low [scuvi::tables::lookup $table 1 0.9 0.3 gm_id 12]
    set high [scuvi::tables::lookup $table 1 0.9 0.6 gm_id 12]
    set point [scuvi::tables::lookup $table 1 0.9 0.45 gm_id 12]
    list [outside $low $point $high] [expr {[dict get $low vgs] < [dict get $high vgs]}]
} -result {{} 1}

test tables-round-trip "a lookup by gm/ID and then by the density it gave returns the same VGS" -body {
    lmap flavour $flavours {
        set table [real $flavour]
        set point [scuvi::tables::lookup $table 1 0.9 0.3 gm_id 12]
        set again [scuvi::tables::lookup $table 1 0.9 0.3 density [dict get $point id_per_um]]
        expr {abs([dict get $again vgs] - [dict get $point vgs]) < 1e-6}
    }
} -result {1 1 1 1}

test tables-round-trip-between "off the VDS and VSB grid, gm/ID and the density it gave return the same VGS" -body {
    set off {}
    foreach flavour $flavours {
        set table [real $flavour]
        set point [scuvi::tables::lookup $table 1 0.2 1.0 gm_id 12]
        set again [scuvi::tables::lookup $table 1 0.2 1.0 density [dict get $point id_per_um]]
        set shift [expr {[dict get $again vgs] - [dict get $point vgs]}]
        if {abs($shift) >= 1e-6} {
            lappend off [format "%s %.2e V" $flavour $shift]
        }
    }
    set off
} -result {}

# against ngspice
proc operating_deck {library points} {
    set lines [list "the four flavours at the operating points looked up in their tables" \
        ".lib $library tt" ".temp 25" ""]
    set index 0
    foreach {flavour point} $points {
        incr index
        set sign [expr {[string match p* $flavour] ? -1 : 1}]
        lappend lines \
            "vg$index g$index 0 [format %.9f [expr {$sign * [dict get $point vgs]}]]" \
            "vd$index d$index 0 [expr {$sign * 0.9}]" \
            "vb$index b$index 0 [expr {-$sign * 0.3}]" \
            "x$index d$index g$index 0 b$index sky130_fd_pr__$flavour w=[scuvi::tables::unit_width $flavour] l=1 nf=1" ""
    }
    lappend lines ".control" "op"
    set index 0
    foreach {flavour point} $points {
        incr index
        foreach quantity {id gm} {
            lappend lines "let ${quantity}_$flavour = @m.x$index.msky130_fd_pr__$flavour\[$quantity\]" \
                "echo \"${quantity}_$flavour = \$&${quantity}_$flavour\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The table holds one finger of the flavour's own width, so the devices here take that width.
test tables-ngspice "ID/W and gm/ID off the VGS grid agree with ngspice within 1 % for every flavour" -body {
    set points {}
    set figures {}
    foreach flavour $flavours {
        lappend points $flavour [scuvi::tables::lookup [real $flavour] 1 0.9 0.3 gm_id 12]
        lappend figures id_$flavour 1 gm_$flavour 1
    }
    set deck [write_text [file join $runs operating_point.sp] [operating_deck [scuvi::tables::library] $points]]
    set found [dict get [scuvi::ngspice::run $deck [file join $runs operating_point] -figures $figures] figures]
    set off {}
    foreach {flavour point} $points {
        set id [expr {abs([dict get $found id_$flavour]) / [scuvi::tables::unit_width $flavour]}]
        set gm_id [expr {[dict get $found gm_$flavour] / abs([dict get $found id_$flavour])}]
        set id_error [expr {$id / [dict get $point id_per_um] - 1}]
        set gm_id_error [expr {$gm_id / [dict get $point gm_id] - 1}]
        set steps [expr {[dict get $point vgs] / 0.01}]
        if {abs($id_error) > 0.01 || abs($gm_id_error) > 0.01 || abs($steps - round($steps)) < 0.01} {
            lappend off [format "%s VGS %.6f: ID/W %.5e against %.5e, gm/ID %.4f against %.4f" $flavour \
                [dict get $point vgs] [dict get $point id_per_um] $id [dict get $point gm_id] $gm_id]
        }
    }
    set off
} -result {}

# limits
# The error code of a refused script, and "matched" when its message matches pattern or
# else the message itself, so that a failure shows the wording it got.
proc refusal {pattern script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    set code [dict get $options -errorcode]
    if {[string match $pattern $message]} {
        return [list $code matched]
    }
    return [list $code $message]
}

test tables-limit-vgs "the lowest and highest VGS of the table look up and 1e-6 V beyond is refused as out of range" -body {
    set table [real nfet_01v8_lvt]
    set vgs [dict get [dict get $table curves] {1.0 0.9 0.3} vgs]
    set low [lindex $vgs 0]
    set high [lindex $vgs end]
    set where "nfet_01v8_lvt at tt_025C_1v80, L = 1, VDS = 0.9, VSB = 0.3"
    list $low $high \
        [format %.6f [dict get [scuvi::tables::lookup $table 1 0.9 0.3 vgs $low] vgs]] \
        [format %.6f [dict get [scuvi::tables::lookup $table 1 0.9 0.3 vgs $high] vgs]] \
        [refusal "tables: VGS = -0.000001 is outside the table's 0.0000 to 1.8000 V ($where)" {
            scuvi::tables::lookup $table 1 0.9 0.3 vgs -0.000001
        }] \
        [refusal "tables: VGS = 1.800001 is outside the table's 0.0000 to 1.8000 V ($where)" {
            scuvi::tables::lookup $table 1 0.9 0.3 vgs 1.800001
        }]
} -result {0.0000 1.8000 0.000000 1.800000 {{SCUVI RANGE} matched} {{SCUVI RANGE} matched}}

test tables-limit-grid "the ends of the VDS and VSB grid look up and 1e-6 V beyond is refused as out of range" -body {
    set table [real pfet_01v8]
    set path [real_path pfet_01v8]
    set found [lmap {vds vsb} {0.1 0 1.8 1.2} {
        catch {scuvi::tables::lookup $table 1 $vds $vsb vgs 0.9}
    }]
    foreach {vds vsb message} {
        0.099999 0 "VDS = 0.099999 is outside the table's 0.1 to 1.8 V"
        1.800001 0 "VDS = 1.800001 is outside the table's 0.1 to 1.8 V"
        0.1 -0.000001 "VSB = -0.000001 is outside the table's 0.0 to 1.2 V"
        0.1 1.200001 "VSB = 1.200001 is outside the table's 0.0 to 1.2 V"
    } {
        lappend found [refusal "tables: $message ($path)" {
            scuvi::tables::lookup $table 1 $vds $vsb vgs 0.9
        }]
    }
    set found
} -result {0 0 {{SCUVI RANGE} matched} {{SCUVI RANGE} matched} {{SCUVI RANGE} matched} {{SCUVI RANGE} matched}}

test tables-limit-density "the least and greatest density of a curve look up and beyond them is refused as out of range" -body {
    set table [real pfet_01v8_lvt]
    set id [dict get [dict get $table curves] {1.0 0.9 0.3} id]
    set least [lindex $id 0]
    set greatest [lindex $id end]
    set found [lmap value [list $least $greatest] {
        catch {scuvi::tables::lookup $table 1 0.9 0.3 density $value}
    }]
    foreach value [list [expr {$least * (1 - 1e-6)}] [expr {$greatest * (1 + 1e-6)}]] {
        lappend found [refusal "tables: ID/W = $value A/um is outside the table's $least to $greatest\
            (pfet_01v8_lvt at tt_025C_1v80, L = 1, VDS = 0.9, VSB = 0.3)" {
            scuvi::tables::lookup $table 1 0.9 0.3 density $value
        }]
    }
    set found
} -result {0 0 {{SCUVI RANGE} matched} {{SCUVI RANGE} matched}}

test tables-limit-gm-id "the peak and least gm/ID of a curve look up and beyond them is refused as out of range" -body {
    set table [real nfet_01v8]
    set ratios [gm_id_curve $table 1.0 0.9 0.3]
    set peak [tcl::mathfunc::max {*}$ratios]
    set least [lindex $ratios end]
    set found [lmap value [list $peak $least] {
        catch {scuvi::tables::lookup $table 1 0.9 0.3 gm_id $value}
    }]
    foreach value [list [expr {$peak * (1 + 1e-6)}] [expr {$least * (1 - 1e-6)}]] {
        lappend found [refusal "tables: gm/ID = $value /V is outside the table's [format %.4g $least] to\
            [format %.4g $peak] /V (nfet_01v8 at tt_025C_1v80, L = 1, VDS = 0.9, VSB = 0.3)" {
            scuvi::tables::lookup $table 1 0.9 0.3 gm_id $value
        }]
    }
    set found
} -result {0 0 {{SCUVI RANGE} matched} {{SCUVI RANGE} matched}}

cleanupTests

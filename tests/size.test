package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests size]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::size
package require scuvi::sizes
package require scuvi::tables
package require scuvi::corners
package require scuvi::netlist
package require scuvi::ngspice

set spec [file join $root design spec.tcl]
set committed [file join $root design vi_converter.sizes]
set bias [scuvi::size::bias [file join $root design vi_converter.bias]]
set ic [dict get $bias ic_n]
set limits [file join $root signoff vi_converter.limits.toml]

# Runs bin/scuvi and returns its exit status and what it printed on stderr.
proc scuvi {args} {
    set command [list [info nameofexecutable] [file join $::root bin scuvi] {*}$args]
    set errors [file join $::runs stderr.txt]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set output [string trim [read $channel]]
    close $channel
    return [list $status $output]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# 1 when the value lies within the tolerance of the expected value, else what is wrong.
proc within {name value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$name = [format %.5g $value], not within [format %.3g $tolerance] of [format %.5g $expected]"
}

# A figure of the comment lines of the committed sizes file.
proc commented {pattern} {
    set comments [lsearch -all -inline [split [read_bytes $::committed] \n] "#*"]
    foreach line $comments {
        if {[regexp $pattern $line -> value]} {
            return $value
        }
    }
    error "the comments of $::committed hold no match for $pattern"
}

# refusals of the command
test size-refuse-gm-garbled "a garbled target gm fails" -body {
    set out [file join $runs garbled_gm.sizes]
    lassign [scuvi size --gm 5.1.0 --out $out] status output
    list $status $output [file exists $out]
} -result {1 {scuvi size: size: --gm = 5.1.0 is not a number} 0}

test size-refuse-no-tables "a missing tables folder fails naming the table" -body {
    set out [file join $runs no_tables.sizes]
    lassign [scuvi size --tables [file join $runs no_tables] --out $out] status output
    list $status [string match "scuvi size: tables: no table at */build/tests/size/no_tables/tt_025C_1v80/nfet_01v8.tab; run bin/scuvi tables" $output] \
        [file exists $out]
} -result {1 1 0}

foreach {name file message} {
    garbled size_garbled.tcl {scuvi size: size: *tests/cases/size_garbled.tcl is not a Tcl dict of sections}
    no-section size_no_bias_point.tcl {scuvi size: size: *tests/cases/size_no_bias_point.tcl lacks the section bias_point}
    unknown-section size_unknown_section.tcl {scuvi size: size: *tests/cases/size_unknown_section.tcl has an unknown section vi_cell_q}
    nokit size_nokit.tcl {scuvi size: size: the specification has no corner nokit_025C_1v80}
} {
    test size-refuse-spec-$name "bin/scuvi size exits 1 on $file and writes nothing" -body {
        set out [file join $runs spec_$name.sizes]
        lassign [scuvi size --spec [file join $cases $file] --out $out] status output
        list $status [string match $message $output] $output [file exists $out]
    } -match glob -result [list 1 1 * 0]
}

# the 3 % band
set inputs [scuvi::size::inputs $spec]
set target [dict merge [dict get $inputs target] [dict get $inputs bias_point] [dict create ic_n $ic gm [dict get $bias gm_cell]]]
set choice [dict get $inputs vi_cell_n triple]
set corner [scuvi::size::corner_named [scuvi::corners::read $limits] [dict get $target corner]]
set table [scuvi::tables::table [file join $root build tables] [dict get $choice model] $corner]
set triple [dict get [scuvi::sizes::read $committed] vi_cell_n M1]

# Every triple that size_triple weighs, as {l fingers gm}.
proc triples {} {
    set found {}
    set unit [scuvi::tables::unit_width [dict get $::choice model]]
    set ic [dict get $::target ic_n]
    foreach l [dict get $::table lengths] {
        for {set fingers 1} {$fingers <= $scuvi::sizes::finger_limit} {incr fingers} {
            if {[catch {scuvi::size::triple_point $::table [expr {$fingers * $unit}] $l $ic \
                    [dict get $::target common_mode] [dict get $::target output]} point]} {
                continue
            }
            lappend found [list $l $fingers [expr {[dict get $point gm_id] * $ic}]]
        }
    }
    return $found
}
set weighed [triples]

proc closest_miss {gm} {
    set least Inf
    foreach candidate $::weighed {
        set least [expr {min($least, abs([lindex $candidate 2] - $gm) / $gm)}]
    }
    return $least
}

proc gm_of {l fingers} {
    foreach candidate $::weighed {
        lassign $candidate drawn count gm
        if {abs($drawn - $l) < 1e-9 && $count == $fingers} {
            return $gm
        }
    }
    error "no triple of L = $l um and $fingers fingers in the tables"
}

# The committed triple misses g/1.029 by 2.9 %, so a tolerance of 1.5 % would pick another.
test size-band-inside "a target 2.9 % under the committed triple's gm still picks that triple" -body {
    set inside [expr {[gm_of [dict get $triple l] [dict get $triple fingers]] / 1.029}]
    set picked [scuvi::size::size_triple $table $choice [dict replace $target gm $inside]]
    list [expr {[dict get $picked l] == [dict get $triple l]}] [dict get $picked fingers] \
        [format %.1f [expr {100 * abs([dict get $picked gm] - $inside) / $inside}]]
} -result [list 1 [dict get $triple fingers] 2.9]

# Walk down from the committed gm to the first target that every triple misses by over
# 3.2 %; its closest triple must lie under 6 %, so that a tolerance of 6 % would take it.
test size-band-outside "a target just outside 3 % of every triple is refused" -body {
    set outside {}
    set gm [gm_of [dict get $triple l] [dict get $triple fingers]]
    for {set k 0} {$k < 500} {incr k} {
        set gm [expr {$gm / 1.001}]
        if {[closest_miss $gm] > 0.032} {
            set outside $gm
            break
        }
    }
    if {$outside eq ""} {
        error "no target under the committed gm misses every triple by over 3.2 %"
    }
    set refused [catch {scuvi::size::size_triple $table $choice [dict replace $target gm $outside]} message]
    list $refused [string match "size: no length and finger count up to 64 of the nfet_01v8_lvt triple gives gm = * uS within 3 % at IC = 2 uA, tt_025C_1v80 (closest *)" $message] \
        [expr {[closest_miss $outside] < 0.06}]
} -result {1 1 1}

# picks
proc both_orders {command candidates args} {
    return [list [$command $candidates {*}$args] [$command [lreverse $candidates] {*}$args]]
}

test size-least-area-area "least_area picks the smaller area within the tolerance in either order" -body {
    both_orders scuvi::size::least_area {{area 2 miss 0.01} {area 1 miss 0.02}} 0.03
} -result {{area 1 miss 0.02} {area 1 miss 0.02}}

test size-least-area-over "least_area skips a smaller area whose miss is over the tolerance" -body {
    both_orders scuvi::size::least_area {{area 1 miss 0.031} {area 2 miss 0.01}} 0.03
} -result {{area 2 miss 0.01} {area 2 miss 0.01}}

test size-least-area-equal "least_area picks the smaller miss on equal areas" -body {
    both_orders scuvi::size::least_area {{area 1 miss 0.02} {area 1 miss 0.01}} 0.03
} -result {{area 1 miss 0.01} {area 1 miss 0.01}}

test size-least-area-none "least_area gives empty on no candidate and on none within the tolerance" -body {
    list [scuvi::size::least_area {} 0.03] [scuvi::size::least_area {{area 1 miss 0.04}} 0.03]
} -result {{} {}}

test size-nearest-miss "nearest picks the smaller miss in either order" -body {
    both_orders scuvi::size::nearest {{area 1 miss 0.02} {area 2 miss 0.01}}
} -result {{area 2 miss 0.01} {area 2 miss 0.01}}

test size-nearest-tie "nearest picks the smaller area on misses within the resolution" -body {
    both_orders scuvi::size::nearest {{area 2 miss 0.01} {area 1 miss 0.015}} 0.01
} -result {{area 1 miss 0.015} {area 1 miss 0.015}}

test size-nearest-apart "nearest keeps the smaller miss when the misses are further apart than the resolution" -body {
    both_orders scuvi::size::nearest {{area 1 miss 0.025} {area 2 miss 0.01}} 0.01
} -result {{area 2 miss 0.01} {area 2 miss 0.01}}

test size-nearest-none "nearest gives empty on no candidate" -body {
    scuvi::size::nearest {}
} -result {}

# the committed file
# operating point of the sized cell

# The deck runs op a second time at vcm = 1.0 V, for the rise of the common source.
proc mirror_deck {} {
    set sizes [scuvi::sizes::read $::committed]
    set id3 {@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]}
    set gm1 {@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]}
    set lines [list \
        "vi_cell_n operating point of the mirror, tt_025C_1v80" \
        "* generated by tests/size.test from design/vi_converter.sizes" \
        ".lib [scuvi::tables::library] tt" \
        ".temp 25" \
        [string trimright [scuvi::netlist::subckt $sizes vi_cell_n]] \
        [string trimright [scuvi::netlist::subckt $sizes bias_lines]] \
        "" \
        "vdd vdd 0 1.8" \
        "vcm vcm 0 1.2" \
        "vo1 out1 0 1.6" \
        "vo2 out2 0 1.6" \
        "ipgate pgate 0 [format %g $::ic]" \
        "icgr cgr 0 [format %g [dict get $::bias loop_n]]" \
        "inl vdd nl [format %g [dict get $::bias sense_n]]" \
        "xlines vdd 0 pgate cgn cgp cgl skg pl nl cgr bias_lines" \
        "xdut vdd 0 vcm vcm vcm out1 out2 pgate cgr nl vi_cell_n" \
        "" \
        ".control" \
        "save all $id3 $gm1" \
        "op" \
        "let vsd4 = 1.8 - v(xlines.shift)" \
        "let vsd5 = 1.8 - v(xdut.d3)" \
        "let d3 = v(xdut.d3)" \
        "let id3 = $id3" \
        "let gm1 = $gm1" \
        "let vs = v(xdut.s)" \
        "print vsd4 vsd5 d3 id3 gm1 vs" \
        "alter vcm dc = 1.0" \
        "op" \
        "let vs_low = v(xdut.s)" \
        "print vs_low" \
        "alter vcm dc = 1.2" \
        "alter ipgate dc = [format %g [dict get $::bias ic_top]]" \
        "alter icgr dc = [format %g [expr {[dict get $::bias ic_top] / [dict get $::bias ic_n] * [dict get $::bias loop_n]}]]" \
        "alter inl dc = [format %g [expr {[dict get $::bias ic_top] / [dict get $::bias ic_n] * [dict get $::bias sense_n]}]]" \
        "op" \
        "let d3_top = v(xdut.d3)" \
        "print d3_top" \
        ".endc" \
        ".end"]
    set path [file join $::runs mirror_op.sp]
    scuvi::netlist::write $path "[join $lines \n]\n"
    return $path
}

set mirror [dict create]
if {[catch {
    set result [scuvi::ngspice::run [mirror_deck] [file join $runs mirror_op] \
        -figures {vsd4 1 vsd5 1 d3 1 id3 1 gm1 1 vs 1 vs_low 1 d3_top 1}]
    dict for {name values} [dict get $result figures] {
        dict set mirror $name [lindex $values 0]
    }
} failure]} {
    set mirror_failure $failure
}

proc op_figure {name} {
    if {[info exists ::mirror_failure]} {
        error "the operating point did not run: $::mirror_failure"
    }
    return [dict get $::mirror $name]
}

test size-op-vsd "M1 of bias_lines, the pgate diode, has the VSD of M5 within 20 mV" -body {
    within "VSD of M4 less VSD of M5" [expr {[op_figure vsd4] - [op_figure vsd5]}] 0 0.020
} -result 1

test size-op-drain "the M3 drain in the sizes file's comment is within 20 mV of the simulated one" -body {
    within "v(xdut.d3)" [op_figure d3] [commented {M3 drain ([0-9.]+) V}] 0.020
} -result 1

test size-op-drain-top "the M3 drain that M13 holds at the top of the IC range is within 20 mV of the simulated one" -body {
    package require scuvi::cells
    set tables [scuvi::size::corner_tables [file join $::root build tables] [scuvi::size::corner_named [scuvi::corners::read $::limits] tt_025C_1v80]]
    set cell [scuvi::cells::n_model [scuvi::sizes::read $::committed]]
    within "v(xdut.d3) at [dict get $bias ic_top] A" [op_figure d3_top] \
        [dict get [scuvi::size::held_drain $tables $cell [dict get $bias ic_top] 1.8] d3] 0.020
} -result 1

test size-op-current "M3 carries the nominal IC_N within 2 %" -body {
    within "ID of M3" [op_figure id3] $ic [expr {0.02 * $ic}]
} -result 1

test size-op-gm "the gm in the sizes file's comment is within 5 % of the simulated gm of M1" -body {
    set gm [op_figure gm1]
    within "predicted gm" [expr {[commented {N cell gm ([0-9.]+) uS}] * 1e-6}] $gm [expr {0.05 * $gm}]
} -result 1

test size-op-source "triple_point gives the simulated common source within 20 mV at vcm = 1.2 and 1.0 V" -body {
    set w [scuvi::sizes::width $triple]
    set high [scuvi::size::triple_point $table $w [dict get $triple l] $ic 1.2 1.6]
    set low [scuvi::size::triple_point $table $w [dict get $triple l] $ic 1.0 1.6]
    list [within "vs at vcm = 1.2 V" [dict get $high vs] [op_figure vs] 0.020] \
        [within "vs at vcm = 1.0 V" [dict get $low vs] [op_figure vs_low] 0.020]
} -result {1 1}

# triple_point
# The body of M1 is at vss, so the source follows vcm by 1 / (1 + gmb/gm) of the step.
test size-source-rises "the common source of the committed triple rises by 0.2 V / (1 + gmb/gm) from vcm = 1.0 to 1.2 V" -body {
    set w [scuvi::sizes::width $triple]
    set high [scuvi::size::triple_point $table $w [dict get $triple l] $ic 1.2 1.6]
    set low [scuvi::size::triple_point $table $w [dict get $triple l] $ic 1.0 1.6]
    set body [expr {([dict get $high gmb_gm] + [dict get $low gmb_gm]) / 2.0}]
    within "rise of vs" [expr {[dict get $high vs] - [dict get $low vs]}] [expr {0.2 / (1 + $body)}] 0.005
} -result 1

# The gate of a PMOS triple is given as its distance from vdd, so a gate 20 mV short of
# the VSG that the current needs at VSB = 0 turns it off and one 20 mV past it does not.
test size-pmos-off "a PMOS triple that needs more VSG than vcm from vdd is off, one just under is on" -body {
    set ptable [scuvi::tables::table [file join $root build tables] pfet_01v8_lvt $corner]
    set w 8
    set current 6e-6
    set vsg [dict get [scuvi::tables::saturated $ptable 1 1.6 0 density [expr {$current / $w}]] vgs]
    set off [catch {scuvi::size::triple_point $ptable $w 1 $current [expr {$vsg - 0.02}] 1.6} message options]
    set on [scuvi::size::triple_point $ptable $w 1 $current [expr {$vsg + 0.02}] 1.6]
    list $off [dict get $options -errorcode] \
        [string match "size: the input device needs VGS = * V, more than vcm = * V from its rail" $message] \
        [expr {[dict get $on vs] > 0 && [dict get $on vs] < 0.02}]
} -result {1 {SCUVI OFF} 1 1}

# the sizes file written from a design
proc write_design {name sizes} {
    set design [dict create code 1 ic_n 2e-6 gm_cell 25e-6 sizes $sizes \
        n {gm 24e-6 d3 1.3 vsd5 0.5 vsd4 0.5 vsg4 1.0 vsg12 0.5}]
    set path [file join $::runs $name.sizes]
    scuvi::size::write $path $design test
    return $path
}

test size-write-committed "the committed cells written again read back the same" -body {
    set sizes [scuvi::sizes::read $committed]
    expr {[scuvi::sizes::read [write_design again $sizes]] eq $sizes}
} -result 1

test size-write-unknown "a design that holds a cell no reader takes is refused, not dropped" -body {
    set sizes [scuvi::sizes::read $committed]
    dict set sizes spare {M1 {model nfet_01v8 w 1 l 1 fingers 1}}
    list [catch {write_design spare $sizes} message] $message [file exists [file join $runs spare.sizes]]
} -match glob -result {1 {size: the design holds a cell spare, which no reader of the sizes takes; the known cells are vi_cell_n, *} 0}

cleanupTests

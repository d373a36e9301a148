package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::sizes
package require scuvi::netlist
package require scuvi::schematic

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set run [file join $root build views schematic]
file delete -force $run
file mkdir $run

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case {name} {
    set path [file join $::cases netlist_$name.spice]
    return [scuvi::netlist::parse [read_text $path] $path]
}

# A stand-in xschem that exits with the given status and writes nothing.
proc stand_in {name status} {
    set directory [file join $::run $name bin]
    file mkdir $directory
    set path [file join $directory xschem]
    write_text $path "#!/bin/sh\nexit $status\n"
    file attributes $path -permissions 0755
    return $directory
}

proc with_path {directory script} {
    set saved $::env(PATH)
    set ::env(PATH) $directory
    if {$directory ne ""} {
        append ::env(PATH) : $saved
    }
    set code [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    return -code $code $result
}

set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]

# netlist comparison
test compare-equal "the same netlist compares equal" -body {
    scuvi::netlist::compare [case reference] [case reference]
} -result {}

test compare-reordered "devices, ports and continuations in another order compare equal" -body {
    list [scuvi::netlist::compare [case reference] [case reordered]] \
        [scuvi::netlist::compare [case reordered] [case reference]]
} -result {{} {}}

test compare-net-swapped "a net swapped on one device is reported" -body {
    list [scuvi::netlist::compare [case reference] [case net_swapped]] \
        [scuvi::netlist::compare [case net_swapped] [case reference]]
} -result {{{device m1 pin d is on out2, not out1}} {{device m1 pin d is on out1, not out2}}}

test compare-device-missing "a missing device is reported, and an extra one" -body {
    list [scuvi::netlist::compare [case reference] [case device_missing]] \
        [scuvi::netlist::compare [case device_missing] [case reference]]
} -result {{{device m2 is missing}} {{device m2 is extra}}}

test compare-width-changed "a changed W is reported" -body {
    list [scuvi::netlist::compare [case reference] [case width_changed]] \
        [scuvi::netlist::compare [case width_changed] [case reference]]
} -result {{{device m7 has w = 5, not 4}} {{device m7 has w = 4, not 5}}}

test compare-port-missing "a missing port is reported, and an extra one" -body {
    list [scuvi::netlist::compare [case reference] [case port_missing]] \
        [scuvi::netlist::compare [case port_missing] [case reference]]
} -result {{{port ibias is missing}} {{port ibias is extra}}}

test compare-model "another model is reported" -body {
    set other [case reference]
    dict set other devices m7 model sky130_fd_pr__nfet_01v8_lvt
    scuvi::netlist::compare [case reference] $other
} -result {{device m7 is sky130_fd_pr__nfet_01v8_lvt, not sky130_fd_pr__nfet_01v8}}

test parse-garbled "a parameter without a value stops the parser" -body {
    case garbled
} -returnCodes error -match glob -result {*netlist_garbled.spice line 5: cannot read the instance: XM2 out2 inn s vss*}

test parse-unknown-line "a line that is no kit instance stops the parser" -body {
    case unknown_line
} -returnCodes error -match glob -result {*netlist_unknown_line.spice line 7: cannot read the line: R1 s vss 1k}

test parse-no-subckt "a netlist without .subckt stops the parser" -body {
    scuvi::netlist::parse "* nothing\n"
} -returnCodes error -result {netlist: no .subckt}

test parse-no-ends "a netlist without .ends stops the parser" -body {
    scuvi::netlist::parse ".subckt pair a b\n"
} -returnCodes error -result {netlist: .subckt pair has no .ends}

test parse-unbalanced-quote "an unbalanced quote stops the parser" -body {
    scuvi::netlist::parse ".subckt pair a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W='2\n.ends\n"
} -returnCodes error -match glob -result {netlist line 2: unbalanced quote*}

test parse-quoted "a quoted expression is one value" -body {
    set parsed [scuvi::netlist::parse ".subckt pair a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=1 ad='int((nf+1)/2) * W/nf * 0.29'\n.ends\n"]
    dict get $parsed devices m1 parameters ad
} -result {'int((nf+1)/2) * w/nf * 0.29'}

test parse-device-twice "a device given twice stops the parser" -body {
    scuvi::netlist::parse ".subckt pair a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=1\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=1\n.ends\n"
} -returnCodes error -result {netlist line 3: device m1 is given twice}

# xschem runs that cannot be trusted
test xschem-missing-schematic "a schematic that does not exist stops the run" -body {
    scuvi::schematic::xschem_netlist [file join $run nothing.sch] [file join $run nothing]
} -returnCodes error -match glob -result {xschem: cannot read *nothing.sch}

test xschem-not-installed "no xschem on PATH stops the run" -body {
    with_path "" {
        scuvi::schematic::xschem_netlist [file join $root xschem vi_cell_n.sch] [file join $run none]
    }
} -returnCodes error -result {xschem: no xschem on PATH}

test xschem-exit-status "an exit status other than 0 stops the run" -body {
    with_path [stand_in failing 1] {
        scuvi::schematic::xschem_netlist [file join $root xschem vi_cell_n.sch] [file join $run failing]
    }
} -returnCodes error -match glob -result {xschem: exit status 1 netlisting *}

test xschem-no-netlist "a run that writes no netlist stops the run" -body {
    with_path [stand_in silent 0] {
        scuvi::schematic::xschem_netlist [file join $root xschem vi_cell_n.sch] [file join $run silent]
    }
} -returnCodes error -match glob -result {xschem: wrote no netlist for *}

test xschem-undriven-net "xschem's own error on an undriven net stops the run" -body {
    set path [file join $run undriven.sch]
    write_text $path "v {xschem version=3.4.7 file_version=1.2}\nC {lab_pin.sym} 0 0 0 0 {name=l1 lab=floating}\n"
    scuvi::schematic::xschem_netlist $path [file join $run undriven]
} -returnCodes error -match glob -result {xschem: exit status 10 netlisting *undriven.sch, Error: undriven node: floating (log in *)}

test xschem-missing-symbol "a symbol that xschem cannot find stops the run" -body {
    set path [file join $run missing_symbol.sch]
    write_text $path "v {xschem version=3.4.7 file_version=1.2}\nC {sky130_fd_pr/nokit.sym} 0 0 0 0 {name=M1}\n"
    scuvi::schematic::xschem_netlist $path [file join $run missing_symbol]
} -returnCodes error -match glob -result {xschem: a symbol of * was not found: *nokit*}

# committed views
test schematic-committed "xschem/vi_cell_n.sch and .sym are what the generator gives from the committed sizes" -body {
    list [expr {[read_text [file join $root xschem vi_cell_n.sch]] eq [scuvi::schematic::schematic $sizes vi_cell_n]}] \
        [expr {[read_text [file join $root xschem vi_cell_n.sym]] eq [scuvi::schematic::symbol vi_cell_n]}]
} -result {1 1}

test schematic-first-comment "the schematic says first that it is generated" -body {
    set lines [split [read_text [file join $root xschem vi_cell_n.sch]] \n]
    list [string match "v \{xschem version=*" [lindex $lines 0]] [lindex $lines 1]
} -result {1 {* generated by lib/schematic.tcl (bin/scuvi schematic) from design/vi_converter.sizes}}

test schematic-matches-netlist "xschem's netlist of the schematic equals cells/vi_cell_n.spice up to ordering" -body {
    set path [scuvi::schematic::xschem_netlist [file join $root xschem vi_cell_n.sch] [file join $run cell]]
    set netlist [file join $root cells vi_cell_n.spice]
    set expected [scuvi::netlist::parse [read_text $netlist] $netlist]
    set actual [scuvi::netlist::parse [read_text $path] $path]
    list [expr {[dict size [dict get $actual devices]] == [dict size [scuvi::cells::devices vi_cell_n]]}] \
        [scuvi::netlist::compare $expected $actual]
} -result {1 {}}

# xschem exits with status 10 on an undriven net, so the wrapper drives every
# pin of the instance from a port of its own.
test schematic-catches-difference "a schematic from other sizes differs from cells/vi_cell_n.spice in M3 alone" -body {
    set doubled $sizes
    dict set doubled vi_cell_n M3 fingers 4
    set path [file join $run doubled vi_cell_n.sch]
    file mkdir [file dirname $path]
    write_text $path [scuvi::schematic::schematic $doubled vi_cell_n]
    set netlist [scuvi::schematic::xschem_netlist $path [file join $run doubled]]
    set expected [file join $root cells vi_cell_n.spice]
    scuvi::netlist::compare [scuvi::netlist::parse [read_text $expected] $expected] \
        [scuvi::netlist::parse [read_text $netlist] $netlist]
} -result {{device m3 has w = 4, not 3} {device m3 has nf = 4, not 3} {device m3 has as = 0.87, not 0.58} {device m3 has ps = 7.74, not 5.16} {device m3 has nrd = 0.0725, not 0.09666666667} {device m3 has nrs = 0.0725, not 0.09666666667}}

test schematic-symbol "an instance of the symbol lists its nets in port order" -body {
    set text "v {xschem version=3.4.7 file_version=1.2}\nC {vi_cell_n.sym} 0 0 0 0 {name=x1}\n"
    set count 0
    foreach {-> x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} \
            [read_text [file join $root xschem vi_cell_n.sym]]] {
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        append text "C {iopin.sym} $x $y 0 0 {name=p[incr count] lab=net_$name}\n"
    }
    set wrapper [file join $run symbol wrapper.sch]
    file mkdir [file dirname $wrapper]
    write_text $wrapper $text
    set path [scuvi::schematic::xschem_netlist $wrapper [file join $run symbol] [file join $root xschem]]
    regexp -line -inline {^x1 .*$} [read_text $path]
} -result {{x1 net_vdd net_vss net_inp net_inn net_vcm net_out1 net_out2 net_pgate net_cgr net_nl vi_cell_n}} -cleanup {
    unset -nocomplain -> x1 y1 x2 y2 name
}

test schematic-main-writes-both "schematic::main writes the schematic and the symbol" -body {
    set out [file join $run main]
    scuvi::schematic::main $root --out $out
    list [expr {[read_text [file join $out vi_cell_n.sch]] eq [read_text [file join $root xschem vi_cell_n.sch]]}] \
        [expr {[read_text [file join $out vi_cell_n.sym]] eq [read_text [file join $root xschem vi_cell_n.sym]]}]
} -result {1 1}

cleanupTests

package provide scuvi::resistor 0.1

# Only the body resistor is modelled. The head resistance (reshead, tc1 = -4.3e-4) is
# left out, because it is a small part of a long resistor.
namespace eval ::scuvi::resistor {
    namespace export files card ratio
    variable subcircuit sky130_fd_pr__res_xhigh_po
    variable sheet sw_sky130_fd_pr__res_xhigh_po_rs
    variable corners {nom low high}
    variable coefficients {tc1 tc2 tnom}
}

# The kit files that hold the card, through PDK_ROOT.
proc ::scuvi::resistor::files {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "resistor: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "resistor: no kit $kit under PDK_ROOT, $folder is missing"
    }
    set continuous [file join $folder libs.tech combined continuous]
    return [dict create \
        library [file join $continuous sky130.lib.spice] \
        models [file join $continuous models_resistors.spice] \
        parameters_nom [file join $continuous parameters_res_nom.spice] \
        parameters_low [file join $continuous parameters_res_low.spice] \
        parameters_high [file join $continuous parameters_res_high.spice]]
}

# The body card of res_xhigh_po at one res corner, as {rs tc1 tc2 tnom}.
# Any of the kit files can be replaced through overrides, keyed as in files.
proc ::scuvi::resistor::card {{res nom} {kit sky130A} {overrides {}}} {
    variable corners
    variable sheet
    variable coefficients
    if {$res ni $corners} {
        error "resistor: unknown res corner $res, not one of [join $corners {, }]"
    }
    set paths [files $kit]
    if {[catch {dict size $overrides}]} {
        error "resistor: the overrides $overrides are not a dict"
    }
    dict for {key path} $overrides {
        if {![dict exists $paths $key]} {
            error "resistor: unknown kit file $key, not one of [join [dict keys $paths] {, }]"
        }
        dict set paths $key $path
    }

    set corner_factor [corner_factor [dict get $paths library]]
    set rs [sheet_resistance [dict get $paths parameters_$res] $corner_factor]
    set model [body_model [dict get $paths models]]

    set result [dict create rs $rs]
    foreach key $coefficients {
        dict set result $key [value [dict get $model $key] [list $sheet $rs] [dict get $paths models] $key]
    }
    return $result
}

# R(T) / R(tnom) of the body at a temperature in degrees C.
proc ::scuvi::resistor::ratio {card temperature} {
    variable coefficients
    if {![string is double -strict $temperature]} {
        error "resistor: the temperature $temperature is not a number"
    }
    foreach key $coefficients {
        if {![dict exists $card $key]} {
            error "resistor: the card lacks $key"
        }
        if {![string is double -strict [dict get $card $key]]} {
            error "resistor: the card has $key = [dict get $card $key], which is not a number"
        }
    }
    set rise [expr {$temperature - [dict get $card tnom]}]
    return [expr {1.0 + [dict get $card tc1] * $rise + [dict get $card tc2] * $rise * $rise}]
}

proc ::scuvi::resistor::read_text {path} {
    if {![file readable $path]} {
        error "resistor: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The logical lines of a SPICE file: comments dropped and continuations joined.
# Comment lines may sit between a line and its continuation, as they do in the kit.
proc ::scuvi::resistor::statements {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        regsub {\s;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {[*;]*} $line]} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# The value of one card entry, either a bare number or a braced expression.
proc ::scuvi::resistor::value {text known path name} {
    if {[regexp {^\{(.*)\}$} $text -> expression]} {
        return [evaluate $expression $known $path $name]
    }
    if {![string is double -strict $text]} {
        error "resistor: $path: $name = $text is not a number"
    }
    return $text
}

# Evaluates a card expression after putting in the known parameters.
# Only numbers, operators and parentheses may remain, so expr never sees a command,
# a variable or a function.
proc ::scuvi::resistor::evaluate {expression known path name} {
    set filled $expression
    dict for {parameter number} $known {
        regsub -all -nocase "\\m$parameter\\M" $filled "($number)" filled
    }
    set number {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    regsub -all $number $filled {} rest
    if {![regexp {^[-+*/() ]*$} $rest] || [string trim $filled] eq ""} {
        error "resistor: $path: $name = {$expression} holds more than numbers, operators and known parameters"
    }
    # Drop leading zeros first, because expr reads 010 as octal 8.
    regsub -all {(^|[^0-9.eE])0+([0-9])} $filled {\1\2} filled
    if {[catch {expr "double($filled)"} result]} {
        error "resistor: $path: $name = {$expression} cannot be evaluated: $result"
    }
    return $result
}

# The one corner_factor of the library. Every section sets it, so all must agree.
proc ::scuvi::resistor::corner_factor {path} {
    set found {}
    foreach line [statements $path] {
        if {[regexp -nocase {^\.param\s+corner_factor\s*=\s*(\S+)\s*$} $line -> text]} {
            lappend found [value $text {} $path corner_factor]
        } elseif {[regexp -nocase {^\.param\s.*\mcorner_factor\s*=} $line]} {
            error "resistor: $path: cannot read $line"
        }
    }
    if {[llength $found] == 0} {
        error "resistor: $path sets no corner_factor"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "resistor: $path sets corner_factor to differing values [lsort -unique -real $found]"
    }
    return [lindex $found 0]
}

# The sheet resistance of res_xhigh_po in one res parameter file.
# The Monte Carlo term after the braces is dropped, because MC_PR_SWITCH is 0 in
# every section but mc and the term then adds nothing.
proc ::scuvi::resistor::sheet_resistance {path corner_factor} {
    variable sheet
    set found {}
    foreach line [statements $path] {
        if {![regexp -nocase "^\\.param\\s+$sheet\\s*=" $line]} continue
        set monte_carlo {^(?:\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*GAUSS\s*\([^)]*\))?$}
        if {![regexp -nocase {=\s*(\{[^{}]*\}|[^\s{}]+)\s*(.*)$} $line -> text rest]
                || ![regexp -nocase $monte_carlo [string trim $rest]]} {
            error "resistor: $path: cannot read $line"
        }
        lappend found [value $text [list corner_factor $corner_factor] $path $sheet]
    }
    if {[llength $found] == 0} {
        error "resistor: $path sets no $sheet"
    }
    if {[llength $found] > 1} {
        error "resistor: $path sets $sheet [llength $found] times"
    }
    set rs [lindex $found 0]
    if {$rs <= 0} {
        error "resistor: $path sets $sheet to $rs, which is not a positive resistance"
    }
    return $rs
}

# The tc1, tc2 and tnom entries of the resbody model, as they stand in the card.
proc ::scuvi::resistor::body_model {path} {
    variable subcircuit
    variable coefficients
    set inside 0
    set closed 0
    set models {}
    foreach line [statements $path] {
        if {!$inside} {
            set inside [regexp -nocase "^\\.subckt\\s+$subcircuit\\s" "$line "]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set closed 1
            break
        }
        if {[regexp -nocase {^\.model\s+resbody\s+r\M\s*(.*)$} $line -> entries]} {
            lappend models $entries
        }
    }
    if {!$inside} {
        error "resistor: $path has no subcircuit $subcircuit"
    }
    if {!$closed} {
        error "resistor: $path: subcircuit $subcircuit has no .ends"
    }
    if {[llength $models] != 1} {
        error "resistor: $path: subcircuit $subcircuit holds [llength $models] resbody models, not 1"
    }

    set entries [lindex $models 0]
    set pattern {(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)}
    regsub -all $pattern $entries {} rest
    if {[string trim $rest] ne ""} {
        error "resistor: $path: cannot read the resbody model {$entries}"
    }
    set model {}
    foreach {-> key text} [regexp -all -inline $pattern $entries] {
        set key [string tolower $key]
        if {[dict exists $model $key]} {
            error "resistor: $path: the resbody model of $subcircuit sets $key twice"
        }
        dict set model $key $text
    }
    foreach key $coefficients {
        if {![dict exists $model $key]} {
            error "resistor: $path: the resbody model of $subcircuit lacks $key"
        }
    }
    return $model
}

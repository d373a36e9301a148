package provide scuvi::corners 0.1

namespace eval ::scuvi::corners {
    namespace export entries read effect
    # In this kit sf makes the NMOS faster and the PMOS slower than typical, and fs the reverse.
    variable effects {
        tt "typical"
        ss "NMOS and PMOS slow"
        ff "NMOS and PMOS fast"
        sf "NMOS fast, PMOS slow"
        fs "NMOS slow, PMOS fast"
    }
}

# The entries of one array of tables ([[section]]) of a limits file in file order, each a
# dict of its keys, with the quotes of a quoted value taken off. The caller names itself for
# the messages.
proc ::scuvi::corners::entries {path section caller} {
    if {![file readable $path]} {
        error "$caller: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set found {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $entry
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set entry [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S.*))$} $line -> key quoted bare]} {
            error "$caller: $path line $number: cannot read $line"
        }
        dict set entry $key [expr {$quoted ne "" ? $quoted : $bare}]
    }
    if {$inside} {
        lappend found $entry
    }
    return $found
}

# The corners of a limits file in file order, each a dict of name, process, vdd and temp.
proc ::scuvi::corners::read {path} {
    variable effects
    set found [entries $path corner corners]

    foreach corner $found {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corners: a corner of $path lacks $key"
            }
        }
        if {![dict exists $effects [dict get $corner process]]} {
            error "corners: corner [dict get $corner name] has the unknown process [dict get $corner process]"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corners: corner [dict get $corner name] has $key = [dict get $corner $key], which is not a number"
            }
        }
    }
    if {[llength $found] == 0} {
        error "corners: $path holds no corner"
    }
    return $found
}

# The measured effect of a corner's process, as benches and reports name it.
proc ::scuvi::corners::effect {process} {
    variable effects
    if {![dict exists $effects $process]} {
        error "corners: unknown process $process"
    }
    return [dict get $effects $process]
}

# A corner named by its measured effect and temperature, such as "NMOS slow, PMOS fast, -40 C".
proc ::scuvi::corners::describe {corner} {
    return "[effect [dict get $corner process]], [dict get $corner temp] C"
}


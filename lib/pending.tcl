package provide scuvi::pending 0.1

namespace eval ::scuvi::pending {
    namespace export keys
}

# The keys of a pending list, one a row, leaving out comments and blank lines.
proc ::scuvi::pending::keys {path} {
    if {![file readable $path]} {
        error "pending: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)} [string trim $line] -> key] && ![string match "#*" $key]} {
            lappend found $key
        }
    }
    return $found
}

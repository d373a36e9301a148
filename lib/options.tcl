package provide scuvi::options 0.1

namespace eval ::scuvi::options {
    namespace export parse
}

# The options of a command as a dict: its defaults, overridden by the key-value pairs given.
# The form, when given, shows the pairs in the error for an odd count.
proc ::scuvi::options::parse {command defaults arguments {form {}}} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs: [expr {$form eq {} ? $arguments : $form}]"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option $key"
        }
        if {$value eq ""} {
            error "$command: $key has an empty value"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# A count of runs at once, a decimal integer from 1, as the value of an option.
proc ::scuvi::options::count {command option value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$command: $option $value is not a positive integer"
    }
    return $value
}

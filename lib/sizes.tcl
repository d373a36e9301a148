package provide scuvi::sizes 0.1

namespace eval ::scuvi::sizes {
    namespace export read device dict_file width
    variable models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable fields {model w l fingers}
}

# The text of a file of Tcl dict form with its comment lines left out, as a dict. The
# caller names itself and what the dict holds, for the messages.
proc ::scuvi::sizes::dict_file {caller path holds} {
    if {![file readable $path]} {
        error "$caller: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "$caller: $path is not a Tcl dict of $holds"
    }
    return $body
}

# Reads a sizes file into a dict of cell -> device -> {model w l fingers}.
# Any fault in the file stops with an error naming the file, the cell and the device.
proc ::scuvi::sizes::read {path} {
    variable models
    variable fields
    set body [dict_file sizes $path cells]
    if {[dict size $body] == 0} {
        error "sizes: $path holds no cell"
    }

    dict for {cell devices} $body {
        if {[catch {dict size $devices}] || [dict size $devices] == 0} {
            error "sizes: $path, cell $cell is not a dict of devices"
        }
        dict for {name size} $devices {
            set where "sizes: $path, $cell $name"
            if {[catch {dict size $size}]} {
                error "$where is not a dict"
            }
            foreach key [dict keys $size] {
                if {$key ni $fields} {
                    error "$where has an unknown key $key"
                }
            }
            foreach key $fields {
                if {![dict exists $size $key]} {
                    error "$where lacks $key"
                }
            }
            if {[dict get $size model] ni $models} {
                error "$where names an unknown model [dict get $size model]"
            }
            foreach key {w l} {
                set value [dict get $size $key]
                if {![string is double -strict $value] || $value <= 0} {
                    error "$where has $key = $value, which is not a positive number"
                }
            }
            set fingers [dict get $size fingers]
            if {![string is integer -strict $fingers] || $fingers < 1} {
                error "$where has fingers = $fingers, which is not a positive integer"
            }
        }
    }
    return $body
}

# Total width of one device, fingers times finger width.
proc ::scuvi::sizes::width {size} {
    return [expr {[dict get $size w] * [dict get $size fingers]}]
}

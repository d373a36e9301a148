package provide scuvi::sizes 0.1
package require scuvi::bins
package require scuvi::cells

namespace eval ::scuvi::sizes {
    namespace export read dict_file width finite check_device
    variable models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable fields {model w l fingers}
    # one row of the floor plan holds at most this many fingers besides its dummies
    variable finger_limit 64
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
# A cell that is neither drawn nor planned is a fault; a missing cell is not, for the
# callers that need one cell check for it themselves.
# models_folder is the kit's model folder, by default the one under PDK_ROOT.
proc ::scuvi::sizes::read {path {models_folder {}}} {
    variable fields
    set body [dict_file sizes $path cells]
    if {[dict size $body] == 0} {
        error "sizes: $path holds no cell"
    }
    set known [::scuvi::cells::known]
    foreach cell [dict keys $body] {
        if {$cell ni $known} {
            error "sizes: $path holds the cell $cell, which is neither drawn nor planned; the cells are [join $known {, }]"
        }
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
            set fault [check_device $size $models_folder]
            if {$fault ne ""} {
                error "$where $fault"
            }
        }
    }
    return $body
}

# True for a finite number in decimal notation. Tcl takes NaN, Inf and hexadecimal as
# doubles, and ngspice reads none of them as a size.
proc ::scuvi::sizes::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Checks one device's model, width, length and fingers against the kit's model bins
# and the floor plan. Returns an empty string, or the fault with the allowed value.
proc ::scuvi::sizes::check_device {size {models_folder {}}} {
    variable models
    variable finger_limit
    set model [dict get $size model]
    if {$model ni $models} {
        return "names an unknown model $model"
    }
    foreach key {w l} {
        set value [dict get $size $key]
        if {![finite $value]} {
            lassign [::scuvi::bins::span $model $key $models_folder] low high
            return "has $key = $value, which is not a finite decimal number, and the kit's bins of $model allow\
                [::scuvi::bins::um $low] to [::scuvi::bins::um $high] um"
        }
        if {$value <= 0} {
            return "has $key = $value, which is not a positive number"
        }
    }
    set fingers [dict get $size fingers]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        return "has fingers = $fingers, which is not a positive integer"
    }
    if {$fingers > $finger_limit} {
        return "has fingers = $fingers, more than the $finger_limit that one row of the floor plan\
            holds, the nearest allowed is $finger_limit"
    }
    return [::scuvi::bins::check $model [dict get $size w] [dict get $size l] $fingers $models_folder]
}

# Total width of one device, fingers times finger width.
proc ::scuvi::sizes::width {size} {
    return [expr {[dict get $size w] * [dict get $size fingers]}]
}

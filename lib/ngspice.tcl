package provide scuvi::ngspice 0.1
package require scuvi::options

namespace eval ::scuvi::ngspice {
    namespace export run batch verify figures gm_lines rows is_number
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable state
}

# Runs one deck and returns its result, or raises an error naming the deck and the cause.
# Options: -figures {name count ...}, -data {file rows ...}, -params {name value ...}, -root path.
proc ::scuvi::ngspice::run {deck folder args} {
    return [lindex [batch [list [list $deck $folder {*}$args]] 1] 0]
}

# Runs a list of jobs {deck folder ?options?}, at most `processes` ngspice processes at once.
# Returns one result per job, in the order given. Every job runs to its end, and then
# the batch fails if any deck failed, naming each of them.
proc ::scuvi::ngspice::batch {jobs {processes 2}} {
    variable state
    if {![string is integer -strict $processes] || $processes < 1} {
        error "ngspice: the process count $processes is not a positive integer"
    }
    if {[llength $jobs] == 0} {
        error "ngspice: the batch holds no deck"
    }
    array unset state
    set prepared {}
    foreach job $jobs {
        set job [prepare {*}$job]
        if {[dict get $job deck] in [lmap other $prepared {dict get $other deck}]} {
            error "ngspice: the deck [dict get $job deck] is given twice in one batch"
        }
        lappend prepared $job
    }

    set count [llength $prepared]
    set next 0
    set state(running) 0
    set state(done) 0
    while {$state(done) < $count} {
        while {$state(running) < $processes && $next < $count} {
            start $next [lindex $prepared $next]
            incr next
        }
        if {$state(running) > 0} {
            vwait ::scuvi::ngspice::state(event)
        }
    }

    set results {}
    set failures {}
    for {set index 0} {$index < $count} {incr index} {
        set job [lindex $prepared $index]
        if {[catch {verify $job $state($index,status) $state($index,output)} result]} {
            lappend failures "[dict get $job deck]: $result"
            set result {}
        }
        lappend results $result
    }
    array unset state
    if {$count == 1 && [llength $failures]} {
        error "ngspice: [lindex $failures 0]"
    }
    if {[llength $failures]} {
        error "ngspice: [llength $failures] of $count decks failed:\n[join $failures \n]"
    }
    return $results
}

# Copies the deck into its run folder with $ROOT filled in and the parameters added,
# writes the .spiceinit there, and removes what an earlier run left.
proc ::scuvi::ngspice::prepare {deck folder args} {
    variable root
    variable spiceinit
    set options [::scuvi::options::parse ngspice \
        [dict create -figures {} -data {} -params {} -root $root] $args]
    if {![file readable $deck]} {
        error "ngspice: cannot read the deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    set text [regsub -all {\$ROOT\M|\$\{ROOT\}} $text [dict get $options -root]]
    if {[dict size [dict get $options -params]]} {
        set lines {}
        dict for {name value} [dict get $options -params] {
            lappend lines ".param $name = $value"
        }
        if {![regsub -nocase {\n\.end\s*$} $text "\n[join $lines \n]\n.end\n" text]} {
            error "ngspice: $deck has no .end line to put the parameters before"
        }
    }

    file mkdir $folder
    set folder [file normalize $folder]
    set name [file tail $deck]
    set path [file join $folder $name]
    set log [file join $folder [file rootname $name].log]
    file delete $log
    dict for {data rows} [dict get $options -data] {
        file delete [file join $folder $data]
    }
    # a script that the deck sources names other scripts by their path in the project
    set init "$spiceinit[format {setcs sourcepath = ( $sourcepath '%s' )} [dict get $options -root]]\n"
    foreach {file content} [list $path $text [file join $folder .spiceinit] $init] {
        set channel [open $file w]
        puts -nonewline $channel $content
        close $channel
    }
    return [dict create deck $path folder $folder log $log \
        figures [dict get $options -figures] data [dict get $options -data]]
}

proc ::scuvi::ngspice::start {index job} {
    variable state
    set state($index,output) ""
    set here [pwd]
    cd [dict get $job folder]
    # stdbuf keeps stdout line-buffered, so that a message on stderr cannot land inside a printed number
    set failed [catch {open |[list stdbuf -oL ngspice -b [file tail [dict get $job deck]] 2>@1] r} channel]
    cd $here
    if {$failed} {
        finish $index "cannot start ngspice: $channel"
        return
    }
    incr state(running)
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list ::scuvi::ngspice::collect $index $channel [dict get $job log]]
}

proc ::scuvi::ngspice::collect {index channel log} {
    variable state
    append state($index,output) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set status "ngspice was killed by [lindex $code 2]"}
            default {set status "ngspice failed: $message"}
        }
    }
    set out [open $log w]
    puts -nonewline $out $state($index,output)
    close $out
    incr state(running) -1
    finish $index $status
}

proc ::scuvi::ngspice::finish {index status} {
    variable state
    set state($index,status) $status
    incr state(done)
    set state(event) $index
}

# Checks one finished run: exit status, error lines, figures and data files. The status is
# empty for a clean exit and otherwise says what went wrong.
# Returns {deck log figures {name values} data {file rows}}.
proc ::scuvi::ngspice::verify {job status output} {
    if {$status ne ""} {
        set cause $status
        set first [error_line $output]
        if {$first ne ""} {
            append cause ", $first"
        }
        error $cause
    }
    set first [error_line $output]
    if {$first ne ""} {
        error $first
    }

    set found [figures $output]
    set values [dict create]
    dict for {name count} [dict get $job figures] {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
        set printed [dict get $found $name]
        if {[llength $printed] != $count} {
            error "figure $name was printed [llength $printed] times, not $count"
        }
        foreach value $printed {
            if {![is_number $value]} {
                error "figure $name = $value is not a number"
            }
        }
        dict set values $name $printed
    }

    set data [dict create]
    dict for {file count} [dict get $job data] {
        set path [file join [dict get $job folder] $file]
        set held [rows $path]
        if {$held != $count} {
            error "data file $file holds $held rows, not $count"
        }
        dict set data $file $held
    }
    return [dict create deck [dict get $job deck] log [dict get $job log] figures $values data $data]
}

# The first line of a log that says error, as "log line N: text", or empty.
proc ::scuvi::ngspice::error_line {output} {
    set line_number 0
    foreach line [split $output \n] {
        incr line_number
        if {[regexp -nocase {\m(error|fatal)} $line]} {
            return "log line $line_number says: [string trim $line]"
        }
    }
    return ""
}

# Every line `name = value ...` of a log, as name -> the values as printed.
proc ::scuvi::ngspice::figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# The lines `gm_us = VALUE at vcm VCM V` that benches/gm.ctl echoes, as a list of {vcm value}
# in V and uS. A gm line whose value or vcm is not a plain number fails, naming where.
proc ::scuvi::ngspice::gm_lines {output where} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^gm_us = (\S+) at vcm (\S+) V$} $line -> value vcm]} {
            if {![is_number $value] || ![is_number $vcm]} {
                error "$where has the line \"$line\", which is not a number at a vcm"
            }
            lappend found [list $vcm $value]
        }
    }
    return $found
}

# A plain decimal number, so nan, inf, hexadecimal and garbled words are not.
proc ::scuvi::ngspice::is_number {value} {
    variable number
    return [regexp $number $value]
}

# Row count of a data file written by wrdata. Every row must hold the same number
# of fields as the first, each a plain number, so a file cut short in a row fails.
proc ::scuvi::ngspice::rows {path} {
    if {![file exists $path]} {
        error "data file [file tail $path] was not written"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count 0
    set width 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {$count == 1} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "data file [file tail $path] row $count holds [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "data file [file tail $path] row $count holds $field, which is not a number"
            }
        }
    }
    return $count
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::pending

set runs [file join $root build tests pending]
file delete -force $runs
file mkdir $runs

test pending-keys "keys are read one a row, without comments, blank lines or reasons" -body {
    set path [file join $runs list]
    set channel [open $path w]
    puts $channel "# a heading\n\nvi_converter:spec:area   not drawn yet\n  scuvi:miss:one   a reason # with a hash\n#scuvi:miss:two"
    close $channel
    scuvi::pending::keys $path
} -result {vi_converter:spec:area scuvi:miss:one}

test pending-keys-missing "a missing pending list fails" -body {
    scuvi::pending::keys [file join $runs no_such]
} -returnCodes error -match glob -result "pending: cannot read *no_such"

test pending-keys-committed "the committed list holds the listed misses of tests/misses" -body {
    set keys [scuvi::pending::keys [file join $root signoff pending]]
    set channel [open [file join $root tests misses] r]
    set wanted [lmap line [split [read $channel] \n] {
        if {[regexp {^\S+\s+(scuvi:miss:\S+)$} [string trim $line] -> row]} {set row} else continue
    }]
    close $channel
    list [expr {[llength $wanted] > 0}] [lmap row $wanted {expr {$row in $keys ? [continue] : $row}}]
} -result {1 {}}

cleanupTests

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend ::auto_path [file join $root lib]

# listed misses
# A test named in tests/misses fails as a known miss of the design, counted apart and not
# as a failure, as long as its row stands on signoff/pending. A listed test that passes, or
# that never runs, is a failure, so the list cannot go stale.
package require scuvi::pending
proc read_misses {path pending} {
    set rows [::scuvi::pending::keys $pending]
    set misses [dict create]
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {![regexp {^(\S+)\s+(scuvi:miss:\S+)$} $line -> name row]} {
            error "$path line $number: cannot read $line"
        }
        if {$row ni $rows} {
            error "$path line $number: $row is not a row of signoff/pending"
        }
        dict set misses $name $row
    }
    close $channel
    return $misses
}
# the test files share this interpreter's globals, so the lists live in a namespace of their own
namespace eval ::scuvi_tests {
    variable misses
    variable listed {}
    variable stale {}
}
if {[catch {read_misses [file join $here misses] [file join $root signoff pending]} message]} {
    puts "tests: $message"
    exit 1
}
set ::scuvi_tests::misses $message
rename ::tcltest::test ::tcltest::test_unlisted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_unlisted $name {*}$args]
    if {![dict exists $::scuvi_tests::misses $name]} return
    if {$::tcltest::numTests(Failed) > $before} {
        incr ::tcltest::numTests(Failed) -1
        lappend ::scuvi_tests::listed $name
    } else {
        lappend ::scuvi_tests::stale $name
    }
}
namespace import ::tcltest::*

configure -testdir $here -singleproc 1 {*}$argv

# the counts add up over the files of one interpreter, so the last call holds the totals
# a skipped test counts as failed, because no test here may be left out unseen
set total_passed 0
set total_failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed [expr {$numTests(Failed) + $numTests(Skipped)}]
}
# a test file that stops with an error counts as one failure
if {[runAllTests] && $total_failed == 0} {
    incr total_failed
}
set misses $::scuvi_tests::misses
set listed $::scuvi_tests::listed
set stale $::scuvi_tests::stale
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name $stale {
    puts "listed miss that passed: $name, so its line in tests/misses and its row must go"
    incr total_failed
}
# a run of part of the files leaves the other listed tests unrun, which is no failure
if {[llength [configure -file]] == 1 && [configure -file] eq "*.test" && [configure -notfile] eq "l.*.test"} {
    foreach name [dict keys $misses] {
        if {$name ni $listed && $name ni $stale} {
            puts "listed miss that did not run: $name"
            incr total_failed
        }
    }
}
puts "$total_passed passed, $total_failed failed, [llength $listed] listed misses"
exit [expr {$total_failed > 0}]

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend ::auto_path [file join [file dirname $here] lib]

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
puts "$total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0}]

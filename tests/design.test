package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::headroom

set corners [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]]
set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set inputs [scuvi::size::biased [scuvi::size::inputs [file join $root design spec.tcl]] \
    [scuvi::size::bias [file join $root design vi_converter.bias]]]
set computed [scuvi::headroom::compute [file join $root build tables] $corners $sizes $inputs]

proc failing {computed case} {
    set found {}
    foreach entry [scuvi::headroom::failures $computed] {
        lassign $entry name row corner margin
        if {$name eq $case} {
            lappend found "$row at $corner"
        }
    }
    return $found
}

# headroom of the committed design
test design-headroom-nominal "every required headroom row holds at the nominal IC" -body {
    failing $computed nominal
} -result {}

test design-headroom-top "every required headroom row holds at IC = 20 uA, the top of the tuning range" -body {
    failing $computed top
} -result {}

test design-headroom-report "the committed headroom report is the one the tool writes now" -body {
    set channel [open [file join $root doc reports headroom.md] r]
    set committed [read $channel]
    close $channel
    expr {$committed eq [scuvi::headroom::report $computed $corners "design/vi_converter.sizes, design/vi_converter.bias and design/spec.tcl"]}
} -result 1

cleanupTests

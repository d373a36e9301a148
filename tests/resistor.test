package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::resistor

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc input {name} {
    return [file join $::cases $name]
}

# kit card
# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K at the nominal 2000 ohm/sq.
test resistor-nominal "the kit's nominal card gives tc1, tc2 and tnom of the body" -body {
    set card [scuvi::resistor::card]
    list [close_to [dict get $card rs] 2000.0 1e-9] \
        [close_to [dict get $card tc1] -2.47e-3 1e-12] \
        [close_to [dict get $card tc2] 2.7e-6 1e-15] \
        [close_to [dict get $card tnom] 25 1e-12]
} -result {ok ok ok ok}

# tc1 = -1.47e-3 - 5e-7 * 1700 = -2.32e-3 and -1.47e-3 - 5e-7 * 2300 = -2.62e-3.
test resistor-low "at res low tc1 follows the sheet resistance of 1700 ohm/sq" -body {
    set card [scuvi::resistor::card low]
    list [close_to [dict get $card rs] 1700.0 1e-9] [close_to [dict get $card tc1] -2.32e-3 1e-12]
} -result {ok ok}

test resistor-high "at res high tc1 follows the sheet resistance of 2300 ohm/sq" -body {
    set card [scuvi::resistor::card high]
    list [close_to [dict get $card rs] 2300.0 1e-9] [close_to [dict get $card tc1] -2.62e-3 1e-12]
} -result {ok ok}

# ratio
# 1 - 2.47e-3 * 100 + 2.7e-6 * 100^2 = 1 - 0.247 + 0.027 = 0.780
test resistor-ratio-hot "R(125 C) / R(25 C) matches the hand figure" -body {
    close_to [scuvi::resistor::ratio [scuvi::resistor::card] 125] 0.780 0.001
} -result ok

# 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2 = 1 + 0.16055 + 0.01141 = 1.172
test resistor-ratio-cold "R(-40 C) / R(25 C) matches the hand figure" -body {
    close_to [scuvi::resistor::ratio [scuvi::resistor::card] -40] 1.172 0.001
} -result ok

test resistor-ratio-nominal "the ratio at tnom is 1" -body {
    scuvi::resistor::ratio [scuvi::resistor::card] 25
} -result 1.0

# A swapped sign of tc1 gives 1.274 at 125 C and 0.851 at -40 C.
test resistor-ratio-sign "the body loses resistance when hot and gains it when cold" -body {
    set card [scuvi::resistor::card]
    list [expr {[scuvi::resistor::ratio $card 125] < 1}] [expr {[scuvi::resistor::ratio $card -40] > 1}]
} -result {1 1}

# faults
foreach {name res kit overrides message} {
    no-tc2 nom sky130A {models resistor_no_tc2.spice}
        {resistor: *tests/cases/resistor_no_tc2.spice: the resbody model of sky130_fd_pr__res_xhigh_po lacks tc2}
    no-tc1 nom sky130A {models resistor_no_tc1.spice}
        {resistor: *tests/cases/resistor_no_tc1.spice: the resbody model of sky130_fd_pr__res_xhigh_po lacks tc1}
    missing nom sky130A {models resistor_missing.spice}
        {resistor: cannot read *tests/cases/resistor_missing.spice}
    forbidden nom sky130A {models resistor_forbidden.spice}
        {resistor: *tests/cases/resistor_forbidden.spice: tc1 = {*\[exec echo 0\]} holds more than numbers, operators and known parameters}
    garbled nom sky130A {models resistor_garbled.spice}
        {resistor: *tests/cases/resistor_garbled.spice: tc2 = 2.7e-6.1 is not a number}
    no-subcircuit nom sky130A {models resistor_no_subcircuit.spice}
        {resistor: *tests/cases/resistor_no_subcircuit.spice has no subcircuit sky130_fd_pr__res_xhigh_po}
    no-corner-factor nom sky130A {library resistor_no_corner_factor.spice}
        {resistor: *tests/cases/resistor_no_corner_factor.spice sets no corner_factor}
    no-sheet high sky130A {parameters_high resistor_no_sheet.spice}
        {resistor: *tests/cases/resistor_no_sheet.spice sets no sw_sky130_fd_pr__res_xhigh_po_rs}
    nokit nom nokit {}
        {resistor: no kit nokit under PDK_ROOT, */nokit is missing}
    unknown-corner typical sky130A {}
        {resistor: unknown res corner typical, not one of nom, low, high}
    unknown-file nom sky130A {models_fet resistor_no_tc2.spice}
        {resistor: unknown kit file models_fet, not one of library, models, parameters_nom, parameters_low, parameters_high}
} {
    test resistor-card-$name "card refuses $name" -body {
        scuvi::resistor::card $res $kit [dict map {key file} $overrides {input $file}]
    } -returnCodes error -match glob -result $message
}

test resistor-ratio-temperature "ratio refuses a temperature that is not a number" -body {
    scuvi::resistor::ratio [scuvi::resistor::card] 125C
} -returnCodes error -result {resistor: the temperature 125C is not a number}

test resistor-ratio-card "ratio refuses a card without tc2" -body {
    scuvi::resistor::ratio {rs 2000 tc1 -2.47e-3 tnom 25} 125
} -returnCodes error -result {resistor: the card lacks tc2}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::sizes
package require scuvi::size
package require scuvi::paper

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root build paper]
file mkdir $run

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}] % of $expected"
}

# hand points
# gm = sqrt(2 * 312.5e-6 * 4e-6) = sqrt(2.5e-9) = 5.0e-5 S, so 50.0 uS.
# A lost factor of 2 gives 35.4 or 70.7 uS and a lost square root 2.5e-9.
test paper-gm-hand "gm = sqrt(2 K IC) at K = 312.5 uA/V2 and IC = 4 uA" -body {
    within [scuvi::paper::gm 312.5e-6 4e-6] 50.0e-6 0.01
} -result ok

# Vdc = sqrt(2 * 4e-6 / 312.5e-6) = sqrt(0.0256) = 0.16 V.
test paper-vdc-hand "Vdc = sqrt(2 IC / K) at the same point" -body {
    within [scuvi::paper::vdc 312.5e-6 4e-6] 0.16 0.01
} -result ok

test paper-linear-range-hand "the linear range is 2 Vdc" -body {
    within [scuvi::paper::linear_range 312.5e-6 4e-6] 0.32 0.01
} -result ok

# Both 2 * 4e-6 / 0.16 and 2 * 2.5e-6 / 0.1 come to 50 uS.
test paper-gm-over-vdc "gm = 2 IC / Vdc" -body {
    set result {}
    foreach {k ic} {312.5e-6 4e-6 500e-6 2.5e-6} {
        lappend result [within [scuvi::paper::gm $k $ic] \
            [expr {2.0 * $ic / [scuvi::paper::vdc $k $ic]}] 1e-9]
    }
    set result
} -result {ok ok}

# inverse relations
test paper-round-trip "the inverse relations give back K and IC" -body {
    set result {}
    foreach {k ic} {312.5e-6 4e-6 100e-6 20e-6 2e-3 0.5e-6} {
        set gm [scuvi::paper::gm $k $ic]
        set vdc [scuvi::paper::vdc $k $ic]
        lappend result \
            [within [scuvi::paper::k_for_gm $gm $ic] $k 1e-9] \
            [within [scuvi::paper::ic_for_gm $gm $k] $ic 1e-9] \
            [within [scuvi::paper::k_for_vdc $vdc $ic] $k 1e-9]
    }
    lsort -unique $result
} -result ok

# class AB
test paper-class-ab "Vgs1 + Vgs2 = 2 Vgs3 across the linear range" -body {
    set result {}
    foreach vin {-0.3 -0.1 0 0.05 0.31} {
        set gates [scuvi::paper::gate_voltages 312.5e-6 4e-6 0.45 $vin]
        lappend result [within \
            [expr {[dict get $gates vgs1] + [dict get $gates vgs2]}] \
            [expr {2.0 * [dict get $gates vgs3]}] 1e-12]
    }
    lsort -unique $result
} -result ok

test paper-differential-current "In1 - In2 from the square law equals sqrt(2 K IC) vin" -body {
    set result {}
    foreach vin {-0.3 -0.1 0.05 0.31} {
        lassign [scuvi::paper::output_currents 312.5e-6 4e-6 $vin] in1 in2
        lappend result [within [expr {$in1 - $in2}] \
            [scuvi::paper::differential_current 312.5e-6 4e-6 $vin] 1e-9]
    }
    lsort -unique $result
} -result ok

test paper-standing-current "each input device carries IC at vin = 0" -body {
    lassign [scuvi::paper::output_currents 312.5e-6 4e-6 0] in1 in2
    list [within $in1 4e-6 1e-9] [within $in2 4e-6 1e-9]
} -result {ok ok}

test paper-inside-linear-range "vin just inside 2 Vdc is accepted in both signs" -body {
    list [within [scuvi::paper::differential_current 312.5e-6 4e-6 0.3199] 16.0e-6 0.001] \
        [within [scuvi::paper::differential_current 312.5e-6 4e-6 -0.3199] -16.0e-6 0.001]
} -result {ok ok}

test paper-past-linear-range "vin just past 2 Vdc fails" -body {
    scuvi::paper::differential_current 312.5e-6 4e-6 0.3201
} -returnCodes error -match glob -result "*outside the linear range*"

test paper-past-linear-range-negative "vin just past -2 Vdc fails" -body {
    scuvi::paper::output_currents 312.5e-6 4e-6 -0.3201
} -returnCodes error -match glob -result "*outside the linear range*"

test paper-vin-text "a vin that is not a number fails" -body {
    scuvi::paper::differential_current 312.5e-6 4e-6 0.1x
} -returnCodes error -match glob -result "*vin must be a number*"

# two cells
test paper-equal-gm "KN IC_N = KP IC_P at IC_P = 1.5 IC_N gives KP = KN / 1.5" -body {
    set kp [scuvi::paper::equal_gm_k 312.5e-6 4e-6 6e-6]
    list [within $kp [expr {312.5e-6 / 1.5}] 1e-9] \
        [within [scuvi::paper::gm_ratio 312.5e-6 4e-6 $kp 6e-6] 1.0 1e-9]
} -result {ok ok}

test paper-equal-current "KN = KP when the currents are equal" -body {
    within [scuvi::paper::equal_gm_k 312.5e-6 4e-6 4e-6] 312.5e-6 1e-12
} -result ok

# sqrt(2 * 312.5e-6 * 4e-6) = 50 uS against sqrt(2 * 312.5e-6 * 1e-6) = 25 uS.
test paper-gm-ratio-orders "gm_ratio is the larger over the smaller in both orders" -body {
    list [within [scuvi::paper::gm_ratio 312.5e-6 4e-6 312.5e-6 1e-6] 2.0 1e-9] \
        [within [scuvi::paper::gm_ratio 312.5e-6 1e-6 312.5e-6 4e-6] 2.0 1e-9]
} -result {ok ok}

# With KP = KN / 1.5, a P cell whose standing current has fallen to IC_N has
# gm sqrt(2/3) = 0.816 of the N cell's, so the ratio is sqrt(1.5) = 1.2247.
test paper-hand-over "P cell at the N cell's standing current when IC_P = 1.5 IC_N" -body {
    set kp [scuvi::paper::equal_gm_k 312.5e-6 4e-6 6e-6]
    list [within [expr {[scuvi::paper::gm $kp 4e-6] / [scuvi::paper::gm $kp 6e-6]}] 0.8165 1e-4] \
        [within [scuvi::paper::gm_ratio 312.5e-6 4e-6 $kp 4e-6] 1.2247 1e-4]
} -result {ok ok}

# 2 * 0.65 + 2 * 0.15 = 1.6 V.
test paper-minimum-supply "the minimum supply is 2 VGS + 2 VDS,sat" -body {
    within [scuvi::paper::minimum_supply 0.65 0.15] 1.6 1e-9
} -result ok

# fingers
test paper-fingers-below "a width just below one or two whole fingers needs no more" -body {
    list [scuvi::paper::fingers 0.749 0.75] [scuvi::paper::fingers 1.49 0.75]
} -result {1 2}

test paper-fingers-above "a width just above one or two whole fingers takes one more" -body {
    list [scuvi::paper::fingers 0.751 0.75] [scuvi::paper::fingers 1.51 0.75]
} -result {2 3}

test paper-fingers-exact "an exact multiple keeps its count" -body {
    list [scuvi::paper::fingers 1.5 0.75] [scuvi::paper::fingers 2.1 0.7] [scuvi::paper::fingers 0.3 0.1]
} -result {2 3 3}

# bad arguments
set good {
    gm {312.5e-6 4e-6}
    vdc {312.5e-6 4e-6}
    linear_range {312.5e-6 4e-6}
    gate_voltages {312.5e-6 4e-6 0.45 0.1}
    output_currents {312.5e-6 4e-6 0.1}
    differential_current {312.5e-6 4e-6 0.1}
    k_for_gm {50e-6 4e-6}
    ic_for_gm {50e-6 312.5e-6}
    k_for_vdc {0.16 4e-6}
    equal_gm_k {312.5e-6 4e-6 6e-6}
    gm_ratio {312.5e-6 4e-6 208e-6 6e-6}
    minimum_supply {0.65 0.15}
    fingers {1.49 0.75}
    first_sizing {50e-6 4e-6 209e-6 1.0}
}
set signed {gate_voltages 3 output_currents 2 differential_current 2}
dict for {name arguments} $good {
    test paper-$name-good "$name accepts good arguments" -body {
        catch {scuvi::paper::$name {*}$arguments}
    } -result 0
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        if {[dict exists $signed $name] && [dict get $signed $name] == $i} continue
        foreach bad {0 -1e-6 text {} NaN Inf} {
            set label $bad
            if {$bad eq {}} {
                set label empty
            }
            test paper-$name-bad-$i-$label \
                "$name fails on argument $i = \"$bad\"" -body {
                scuvi::paper::$name {*}[lreplace $arguments $i $i $bad]
            } -returnCodes error -match glob -result "paper: *must be a positive number*"
        }
    }
}

# first sizing
test paper-first-sizing "50 uS at 4 uA on the stored process transconductance" -body {
    set sizing [scuvi::paper::first_sizing 50e-6 4e-6 $::scuvi::paper::process_transconductance]
    list [within [dict get $sizing k] 312.5e-6 1e-9] \
        [within [dict get $sizing vdc] 0.16 1e-9] \
        [within [dict get $sizing w_um] [expr {312.5 / 209.14}] 1e-6] \
        [dict get $sizing l_um]
} -result {ok ok ok 1.0}

# The sizes now come from the gm/ID tables, so the square law's first sizing is a check on them.
test paper-committed-ratio "the W/L of the committed triple lies within 15 % of the square law's first sizing at the nominal code" -body {
    set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
    set bias [scuvi::size::bias [file join $root design vi_converter.bias]]
    set ratio [dict get [scuvi::paper::first_sizing [dict get $bias gm_cell] [dict get $bias ic_n] \
        $::scuvi::paper::process_transconductance] w_over_l]
    set result {}
    foreach device {M1 M2 M3} {
        set size [dict get $sizes vi_cell_n $device]
        set drawn [expr {double([dict get $size w]) * [dict get $size fingers] / [dict get $size l]}]
        lappend result [expr {abs($drawn / $ratio - 1) <= 0.15}]
    }
    set result
} -result {1 1 1}

# ngspice figures
test paper-deck "the deck has its title first and no absolute path of its own" -body {
    set deck [scuvi::paper::process_deck LIBRARY 4e-6]
    list [lindex [split $deck \n] 0] [regexp {(^|[\s"'=])/} $deck] \
        [regexp -line {^\.lib LIBRARY tt$} $deck]
} -result {{process transconductance of nfet_01v8_lvt} 0 1}

test paper-measure-no-kit-variable "the measurement fails without PDK_ROOT" -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    scuvi::paper::measure_process_transconductance $run
} -cleanup {
    array set ::env $saved
} -returnCodes error -result "paper: PDK_ROOT is not set"

test paper-measure-nokit "the measurement fails on a made-up kit that lacks the device" -setup {
    set nokit [file join $run nokit]
    set combined [file join $nokit sky130A libs.tech combined]
    file mkdir $combined
    set channel [open [file join $combined sky130.lib.spice] w]
    puts $channel "* made-up kit nokit\n.lib tt\n.endl tt"
    close $channel
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $nokit
} -body {
    scuvi::paper::measure_process_transconductance $nokit
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "paper: ngspice: *"

test paper-measure "the kit gives the stored process transconductance within 1 %" -body {
    within [scuvi::paper::measure_process_transconductance $root 4e-6] \
        $::scuvi::paper::process_transconductance 0.01
} -result ok

# command line
test paper-main "main prints the first sizing as name = value lines" -body {
    scuvi::paper::main $root
} -match glob -output "gm_us = 50\nic_ua = 4\n*k_ua_v2 = 312.5\nvdc_v = 0.16\n*finger_um = 1\nfingers = 2\nw_drawn_um = 2\n"

test paper-main-options "--gm and --ic set the sizing" -body {
    scuvi::paper::main $root --gm 100 --ic 8
} -match glob -output "gm_us = 100\nic_ua = 8\n*k_ua_v2 = 625\nvdc_v = 0.16\n*"

test paper-main-bad-value "main fails on a zero current" -body {
    scuvi::paper::main $root --ic 0
} -returnCodes error -match glob -result "*must be a positive number*"

test paper-main-missing-value "main fails on an option without its value" -body {
    scuvi::paper::main $root --gm
} -returnCodes error -match glob -result "usage: *"

test paper-main-unknown-option "main fails on an unknown option" -body {
    scuvi::paper::main $root --vdd 1.8
} -returnCodes error -match glob -result "usage: *"

cleanupTests

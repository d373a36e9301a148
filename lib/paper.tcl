package provide scuvi::paper 0.1
package require scuvi::ngspice
package require scuvi::sizes

namespace eval ::scuvi::paper {
    namespace export gm vdc linear_range output_currents differential_current \
        gate_voltages k_for_gm ic_for_gm k_for_vdc equal_gm_k gm_ratio \
        minimum_supply fingers first_sizing process_deck \
        measure_process_transconductance main

    # mu Cox of nfet_01v8_lvt in A/V2, from measure_process_transconductance at
    # tt 27 C, where a 1/1 um device at 4 uA gave gm = 40.904 uS.
    # The value holds at that current density only. The sized device runs nearer
    # moderate inversion, so its simulated gm falls a few percent short of the target.
    variable process_transconductance 209.14e-6
    variable model nfet_01v8_lvt
}

# argument checks

proc ::scuvi::paper::positive {name value} {
    if {![string is double -strict $value]
            || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        error "paper: $name must be a positive number, not \"$value\""
    }
    return $value
}

proc ::scuvi::paper::finite {name value} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} ok] || !$ok} {
        error "paper: $name must be a number, not \"$value\""
    }
    return $value
}

# N cell, square law Id = K (Vgs - VT)^2 / 2

proc ::scuvi::paper::gm {k ic} {
    positive K $k
    positive IC $ic
    return [expr {sqrt(2.0 * $k * $ic)}]
}

proc ::scuvi::paper::vdc {k ic} {
    positive K $k
    positive IC $ic
    return [expr {sqrt(2.0 * $ic / $k)}]
}

proc ::scuvi::paper::linear_range {k ic} {
    return [expr {2.0 * [vdc $k $ic]}]
}

proc ::scuvi::paper::gate_voltages {k ic vt vin} {
    positive VT $vt
    finite vin $vin
    set overdrive [vdc $k $ic]
    if {abs($vin) >= 2.0 * $overdrive} {
        error "paper: vin = $vin is outside the linear range |vin| < [expr {2.0 * $overdrive}]"
    }
    return [dict create \
        vgs1 [expr {$vt + $overdrive + $vin / 2.0}] \
        vgs2 [expr {$vt + $overdrive - $vin / 2.0}] \
        vgs3 [expr {$vt + $overdrive}]]
}

# Works through the gate voltages, so the threshold drops out and any
# positive value serves.
proc ::scuvi::paper::output_currents {k ic vin} {
    set gates [gate_voltages $k $ic 1.0 $vin]
    set currents {}
    foreach name {vgs1 vgs2} {
        lappend currents [expr {$k * ([dict get $gates $name] - 1.0) ** 2 / 2.0}]
    }
    return $currents
}

proc ::scuvi::paper::differential_current {k ic vin} {
    gate_voltages $k $ic 1.0 $vin
    return [expr {[gm $k $ic] * $vin}]
}

# inverse relations

proc ::scuvi::paper::k_for_gm {gm ic} {
    positive gm $gm
    positive IC $ic
    return [expr {$gm * $gm / (2.0 * $ic)}]
}

proc ::scuvi::paper::ic_for_gm {gm k} {
    positive gm $gm
    positive K $k
    return [expr {$gm * $gm / (2.0 * $k)}]
}

proc ::scuvi::paper::k_for_vdc {vdc ic} {
    positive Vdc $vdc
    positive IC $ic
    return [expr {2.0 * $ic / ($vdc * $vdc)}]
}

# two cells

proc ::scuvi::paper::equal_gm_k {kn ic_n ic_p} {
    positive KN $kn
    positive IC_N $ic_n
    positive IC_P $ic_p
    return [expr {$kn * $ic_n / $ic_p}]
}

proc ::scuvi::paper::gm_ratio {kn ic_n kp ic_p} {
    set gm_n [gm $kn $ic_n]
    set gm_p [gm $kp $ic_p]
    return [expr {max($gm_n, $gm_p) / min($gm_n, $gm_p)}]
}

proc ::scuvi::paper::minimum_supply {vgs vds_sat} {
    positive VGS $vgs
    positive VDS,sat $vds_sat
    return [expr {2.0 * $vgs + 2.0 * $vds_sat}]
}

# sizing

# Rounds up, so the drawn width is never short of the width asked for.
# The slack of a millionth of a finger keeps an exact multiple from gaining one.
proc ::scuvi::paper::fingers {width finger_width} {
    positive width $width
    positive "finger width" $finger_width
    return [expr {max(1, int(ceil($width / $finger_width - 1e-6)))}]
}

proc ::scuvi::paper::first_sizing {gm ic process_transconductance {length_um 1.0}} {
    positive "process transconductance" $process_transconductance
    positive L $length_um
    set k [k_for_gm $gm $ic]
    set ratio [expr {$k / $process_transconductance}]
    return [dict create \
        k $k \
        vdc [vdc $k $ic] \
        linear_range [linear_range $k $ic] \
        w_over_l $ratio \
        l_um $length_um \
        w_um [expr {$ratio * $length_um}]]
}

# process transconductance from ngspice

proc ::scuvi::paper::process_deck {library current} {
    variable model
    positive current $current
    set device sky130_fd_pr__$model
    return [join [list \
        "process transconductance of $model" \
        ".lib $library tt" \
        ".temp 27" \
        "" \
        "xm1 d d vss vss $device w=1 l=1 nf=1" \
        "vss vss 0 0" \
        "idrain 0 d $current" \
        "" \
        ".control" \
        "op" \
        "let gm = @m.xm1.m$device\[gm\]" \
        "let id = @m.xm1.m$device\[id\]" \
        "echo \"gm = \$&gm\"" \
        "echo \"id = \$&id\"" \
        ".endc" \
        ".end"] \n]\n
}

# The deck is written under build/paper and run by the project's ngspice runner,
# which checks the exit status, the log and that gm and id are printed once each.
proc ::scuvi::paper::measure_process_transconductance {root {current 4e-6}} {
    positive current $current
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "paper: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "paper: cannot read $library"
    }

    set folder [file join $root build paper]
    file mkdir $folder
    set deck [file join $folder process.sp]
    set channel [open $deck w]
    puts -nonewline $channel [process_deck $library $current]
    close $channel

    if {[catch {::scuvi::ngspice::run $deck $folder -figures {gm 1 id 1}} result]} {
        error "paper: $result"
    }
    set gm [positive "ngspice gm" [lindex [dict get $result figures gm] 0]]
    set id [positive "ngspice id" [lindex [dict get $result figures id] 0]]
    if {abs($id - $current) > 0.01 * $current} {
        error "paper: ngspice ran at id = $id, not at $current"
    }
    return [expr {$gm * $gm / (2.0 * $id)}]
}

# command line

proc ::scuvi::paper::main {root args} {
    variable process_transconductance
    set options [dict create --gm 50 --ic 4]
    set measure 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        if {$option eq "--measure"} {
            set measure 1
            continue
        }
        if {![dict exists $options $option] || [llength $args] == 0} {
            error "usage: scuvi paper ?--gm uS? ?--ic uA? ?--measure?"
        }
        set args [lassign $args value]
        dict set options $option [positive $option $value]
    }
    set gm [expr {[dict get $options --gm] * 1e-6}]
    set ic [expr {[dict get $options --ic] * 1e-6}]

    set kprime $process_transconductance
    if {$measure} {
        set kprime [measure_process_transconductance $root $ic]
    }
    set sizing [first_sizing $gm $ic $kprime 1.0]

    set sizes [::scuvi::sizes::read [file join $root design vi_converter.sizes]]
    set finger_um [dict get $sizes vi_cell_n M1 w]
    set count [fingers [dict get $sizing w_um] $finger_um]

    puts [format "gm_us = %.4g" [expr {$gm * 1e6}]]
    puts [format "ic_ua = %.4g" [expr {$ic * 1e6}]]
    puts [format "process_transconductance_ua_v2 = %.4g" [expr {$kprime * 1e6}]]
    puts [format "k_ua_v2 = %.4g" [expr {[dict get $sizing k] * 1e6}]]
    puts [format "vdc_v = %.4g" [dict get $sizing vdc]]
    puts [format "linear_range_v = %.4g" [dict get $sizing linear_range]]
    puts [format "w_over_l = %.4g" [dict get $sizing w_over_l]]
    puts [format "l_um = %.4g" [dict get $sizing l_um]]
    puts [format "w_um = %.4g" [dict get $sizing w_um]]
    puts [format "finger_um = %.4g" $finger_um]
    puts [format "fingers = %d" $count]
    puts [format "w_drawn_um = %.4g" [expr {$count * $finger_um}]]
}

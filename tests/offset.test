package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::offset
package require scuvi::ngspice
package require scuvi::corners
package require scuvi::tables

set cases [file join $root tests cases]
set run [file join $root build offset]
file delete -force $run
file mkdir $run
set kit [scuvi::offset::folder]

proc mv {value} {
    return [format %.4f [expr {$value * 1e3}]]
}

# A library folder of links to the kit's files, with one file left out or put in its place.
# key is library, global or models, as scuvi::offset::files names them.
proc library_folder {name key {replacement {}}} {
    set folder [file join $::run $name]
    set kit_files [scuvi::offset::files $::kit]
    dict for {other path} [scuvi::offset::files $folder] {
        file mkdir [file dirname $path]
        if {$other ne $key} {
            file link -symbolic $path [dict get $kit_files $other]
        } elseif {$replacement ne ""} {
            file copy $replacement $path
        }
    }
    return $folder
}

proc device {name flavour w l fingers gm_id} {
    return [dict create name $name flavour $flavour w $w l $l fingers $fingers gm_id $gm_id]
}

# coefficients
test offset-coefficients "each flavour's pair constants come from the kit's matching constants" -body {
    lmap flavour {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set coefficients [scuvi::offset::coefficients $flavour]
        list $flavour [format %.3f [dict get $coefficients a_vt_mv_um]] \
            [dict get $coefficients a_beta_pct_um] [dict get $coefficients shaped]
    }
} -result {{nfet_01v8 4.746 0.0 1} {nfet_01v8_lvt 7.716 0.0 0} {pfet_01v8 8.282 0.0 0} {pfet_01v8_lvt 15.401 0.0 0}}

test offset-section "mismatch is drawn in the library's tt_mm section" -body {
    scuvi::offset::section tt
} -result {tt_mm 1}

test offset-unknown-flavour "a flavour the bound does not know fails" -body {
    scuvi::offset::coefficients nfet_g5v0d10v5
} -returnCodes error -result {offset: unknown flavour nfet_g5v0d10v5, not one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

# pair and copy sigmas by hand
test offset-pair-hand "the pair sigma of nfet_01v8_lvt at 1.5 by 1 um is 5.456 mV um times sqrt(2 / 1.5 um2)" -body {
    list [mv [scuvi::offset::pair_sigma nfet_01v8_lvt 1.5 1 1 12]] [mv [expr {5.456e-3 * sqrt(2 / 1.5)}]]
} -result {6.3000 6.3000}

test offset-pair-fingers "three fingers of 0.5 um give the sigma of one finger of 1.5 um" -body {
    expr {[scuvi::offset::pair_sigma nfet_01v8_lvt 0.5 1 3 12] == [scuvi::offset::pair_sigma nfet_01v8_lvt 1.5 1 1 12]}
} -result 1

test offset-pair-shaped "nfet_01v8 scales its draw by the kit's factor of l and total w" -body {
    set hand [expr {3.356e-3 * sqrt(2 / 2.0) * (0.008 * 8 / 1.0 + 0.992) * (0.035 * 7 / 2.0 + 0.965) \
        * (0.001 * 56 / 2.0 + 0.999)}]
    list [mv [scuvi::offset::pair_sigma nfet_01v8 1 1 2 12]] [mv $hand]
} -result {3.9581 3.9581}

test offset-copy-hand "a copy pair's current error is gm/ID times its sigma(delta VT)" -body {
    list [format %.5f [scuvi::offset::copy_sigma nfet_01v8_lvt 2 2 2 10]] [format %.5f [expr {10 * 5.456e-3 * sqrt(2 / 8.0)}]]
} -result {0.02728 0.02728}

# the bound against the 10 mV row
set pair [device M1/M2 nfet_01v8_lvt 6 2 1 12]
set ic_p 6e-6
set gm 50e-6
foreach {name gm_id hand expected} {
    under 10.7 9.9932 0
    past 10.75 10.0190 1
} {
    test offset-bound-$name "a pair and a copy at gm/ID $gm_id give a bound just [expr {$expected ? "past" : "under"}] 10 mV" -body {
        set copy [device M5/M4 nfet_01v8_lvt 4 4 1 $gm_id]
        set bound [scuvi::offset::bound [list $pair] [list $copy] $ic_p $gm]
        set by_hand [expr {3 * sqrt((5.456e-3 * sqrt(2 / 12.0)) ** 2 \
            + ($gm_id * 5.456e-3 * sqrt(2 / 16.0) * $ic_p / $gm) ** 2)}]
        list [mv $bound] [mv $by_hand] [expr {$bound > 10e-3}]
    } -result [list $hand $hand $expected]
}

test offset-bound-units "ic_p and gm in uA and uS give the bound of A and S" -body {
    set copy [device M5/M4 nfet_01v8_lvt 4 4 1 10.7]
    expr {abs([scuvi::offset::bound [list $pair] [list $copy] 6 50] - [scuvi::offset::bound [list $pair] [list $copy] 6e-6 50e-6]) < 1e-15}
} -result 1

# the largest term, in both orders
set n_pair [device M1n/M2n nfet_01v8_lvt 2 1 3 12]
set p_pair [device M1p/M2p pfet_01v8_lvt 2 1 3 14]
set copy [device M5/M4 pfet_01v8 2 1 8 8]
test offset-largest-pairs "the P pair is the largest term in either order" -body {
    list [lindex [scuvi::offset::largest [list $n_pair $p_pair] {} $ic_p $gm] 0] \
        [lindex [scuvi::offset::largest [list $p_pair $n_pair] {} $ic_p $gm] 0]
} -result {M1p/M2p M1p/M2p}

test offset-largest-copy "a copy with a larger term than the pairs is named in either order" -body {
    set loose [device M9/M8 nfet_01v8 1 0.5 1 20]
    list [lindex [scuvi::offset::largest [list $n_pair] [list $copy $loose] $ic_p $gm] 0] \
        [lindex [scuvi::offset::largest [list $n_pair] [list $loose $copy] $ic_p $gm] 0]
} -result {M9/M8 M9/M8}

test offset-terms-order "the terms keep the order given, pairs first" -body {
    dict keys [scuvi::offset::terms [list $p_pair $n_pair] [list $copy] $ic_p $gm]
} -result {M1p/M2p M1n/M2n M5/M4}

# garbled entries
foreach {name pairs copies message} [list \
    missing-key [list [dict remove $n_pair gm_id]] {} {offset: pair 1 lacks gm_id} \
    unknown-key {} [list [dict replace $copy gm_over_id 8]] {offset: copy 1 has the unknown key gm_over_id} \
    not-dict [list $n_pair {name M1/M2 flavour}] {} {offset: pair 2 is not a dict: name M1/M2 flavour} \
    width-word [list [dict replace $n_pair w wide]] {} {offset: the pair has w = wide, which is not a positive number} \
    width-nan [list [dict replace $n_pair w NaN]] {} {offset: the pair has w = NaN, which is not a positive number} \
    length-zero {} [list [dict replace $copy l 0]] {offset: the copy has l = 0, which is not a positive number} \
    fingers-fraction [list [dict replace $n_pair fingers 1.5]] {} {offset: the pair has fingers = 1.5, which is not a positive integer} \
    flavour [list [dict replace $n_pair flavour nfet_03v3_nvt]] {} {offset: unknown flavour nfet_03v3_nvt, not one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt} \
    repeated [list $n_pair] [list [dict replace $copy name M1n/M2n]] {offset: copy 1 repeats the name M1n/M2n} \
    empty {} {} {offset: the bound has no pair and no copy} \
] {
    test offset-entry-$name "the bound refuses a $name entry" -body {
        scuvi::offset::bound $pairs $copies $ic_p $gm
    } -returnCodes error -result $message
}

test offset-entry-gm "a gm that is not a positive number fails" -body {
    scuvi::offset::bound [list $n_pair] {} $ic_p -50e-6
} -returnCodes error -result {offset: the bound has gm = -50e-6, which is not a positive number}

# least area
test offset-least-area "7 mV at 3 sigma needs about 11 um2 per nfet_01v8_lvt and 44 um2 per pfet_01v8_lvt device" -body {
    set target [expr {7e-3 / 3}]
    set n [scuvi::offset::least_area nfet_01v8_lvt 12 $target]
    set p [scuvi::offset::least_area pfet_01v8_lvt 14 $target]
    list [format %.2f $n] [format %.2f $p] [mv [scuvi::offset::pair_sigma nfet_01v8_lvt $n 1 1 12]] \
        [mv [scuvi::offset::pair_sigma pfet_01v8_lvt [expr {$p / 2}] 2 1 14]]
} -result {10.94 43.56 2.3333 2.3333}

test offset-least-area-shaped "nfet_01v8 gives its least area at a stated length" -body {
    set area [scuvi::offset::least_area nfet_01v8 12 2e-3 1]
    list [format %.2f $area] [mv [scuvi::offset::pair_sigma nfet_01v8 $area 1 1 12]]
} -result {6.42 2.0000}

test offset-least-area-no-length "nfet_01v8 without a length fails" -body {
    scuvi::offset::least_area nfet_01v8 12 2e-3
} -returnCodes error -result {offset: nfet_01v8 scales its draw with its shape, so the least area needs a length}

# the kit's files
test offset-no-pdk-root "no PDK_ROOT is a fault" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {scuvi::offset::folder} message
    set ::env(PDK_ROOT) $saved
    set message
} -result {offset: PDK_ROOT is not set}

test offset-file-missing "a missing model file fails with its path" -body {
    scuvi::offset::coefficients nfet_01v8_lvt [library_folder missing models]
} -returnCodes error -match glob -result {offset: cannot read the model file */build/offset/missing/continuous/models_fet.spice}

foreach {name key file flavour message} {
    garbled global offset_garbled_global.spice nfet_01v8_lvt
    {offset: */build/offset/garbled/continuous/models_global.spice gives sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4.56e-03, which is not a number}
    constant-missing global offset_garbled_global.spice pfet_01v8_lvt
    {offset: */build/offset/constant-missing/continuous/models_global.spice holds no matching constant sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
    switch-off library offset_switch_off.lib.spice nfet_01v8_lvt
    {offset: section tt_mm of */build/offset/switch-off/sky130.lib.spice does not switch mismatch on, MC_MM_SWITCH = 0}
    no-draw models offset_no_draw_models.spice nfet_01v8_lvt
    {offset: */build/offset/no-draw/continuous/models_fet.spice draws no threshold mismatch in the delvto of sky130_fd_pr__nfet_01v8_lvt}
    oxide models offset_oxide_models.spice nfet_01v8_lvt
    {offset: */build/offset/oxide/continuous/models_fet.spice switches mismatch on deltox of sky130_fd_pr__nfet_01v8_lvt, which the bound does not map}
    no-subcircuit models offset_no_draw_models.spice pfet_01v8_lvt
    {offset: */build/offset/no-subcircuit/continuous/models_fet.spice holds no subcircuit sky130_fd_pr__pfet_01v8_lvt}
} {
    test offset-file-$name "the kit file $file fails for $flavour with its path" -body {
        scuvi::offset::coefficients $flavour [library_folder $name $key [file join $cases $file]]
    } -returnCodes error -match glob -result $message
}

# Monte Carlo against the bound
# Thirty samples give a sigma within about 26 % at 2 sigma, so 35 % passes the kit as read and
# fails a bound off by a factor of 2 either way. In this kit pfet_01v8_lvt's VSG moves about 0.8 V
# per V of delvto, so its pairs simulate near 0.8 of the bound, which is left on the safe side.
set tolerance 0.35
set sizes {
    n_small {nfet_01v8_lvt 1.5 1 1}
    n_large {nfet_01v8_lvt 1 4 3}
    p_small {pfet_01v8_lvt 2 1 1}
}

proc sample_sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

test offset-monte-carlo "30 fixed-seed pairs at tt 25 C fall within 35 % of the pair sigma" -body {
    set corner {}
    foreach candidate [scuvi::corners::read [file join $root signoff vi_converter.limits.toml]] {
        if {[dict get $candidate name] eq "tt_025C_1v80"} {
            set corner $candidate
        }
    }
    dict set corner process [lindex [scuvi::offset::section tt] 0]

    set channel [open [file join $cases offset_pairs.sp] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set deck [file join $run deck offset_pairs.sp]
    file mkdir [file dirname $deck]
    set channel [open $deck w]
    puts $channel [join [concat [lrange $lines 0 0] [scuvi::tables::models $corner] [lrange $lines 1 end]] \n]
    close $channel

    set params [dict create ic 4u]
    set figures {}
    dict for {group size} $sizes {
        lassign $size flavour w l fingers
        dict set params ${group}_w $w
        dict set params ${group}_l $l
        dict set params ${group}_fingers $fingers
        lappend figures ${group}_mv 30
    }
    set result [scuvi::ngspice::run $deck [file join $run pairs] -figures $figures -params $params]

    set verdicts {}
    dict for {group size} $sizes {
        lassign $size flavour w l fingers
        set sampled [expr {[sample_sigma [dict get $result figures ${group}_mv]] * 1e-3}]
        set predicted [scuvi::offset::pair_sigma $flavour $w $l $fingers 12]
        lappend verdicts $group [expr {abs($sampled / $predicted - 1) <= $tolerance ? "ok" \
            : "simulated [mv $sampled] mV against [mv $predicted] mV"}]
    }
    set verdicts
} -result {n_small ok n_large ok p_small ok}

cleanupTests

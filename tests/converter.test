package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests converter]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::converter
package require scuvi::size
package require scuvi::sizes
package require scuvi::corners
package require scuvi::check
package require scuvi::netlist
package require scuvi::ngspice

set limits [file join $root signoff vi_converter.limits.toml]
set corners [scuvi::corners::read $limits]
set inputs [scuvi::size::inputs [file join $root design spec.tcl]]
set sizes [scuvi::sizes::read [file join $root design vi_converter.sizes]]
set bias [scuvi::size::bias [file join $root design vi_converter.bias]]
set corner_tables [scuvi::converter::corner_tables [file join $root build tables] $corners]
set names [dict keys $corner_tables]
set vdd [dict get $inputs target vdd]

# Runs bin/scuvi size into the run folder and returns its exit status and stderr.
proc size {name args} {
    set command [list [info nameofexecutable] [file join $::root bin scuvi] size {*}$args \
        --out [file join $::runs $name.sizes] --bias [file join $::runs $name.bias] \
        --report [file join $::runs $name.md] --confirm no]
    set errors [file join $::runs $name.stderr]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    return [list $status $text [file exists [file join $::runs $name.sizes]]]
}

# specifications that no sizing meets
foreach {name arguments message} {
    range {--ic 30u:20u} {scuvi size: size: the IC range runs from 30 uA to 20 uA, so its low end is not below its top}
    range-form {--ic 2u-20u} {scuvi size: size: --ic 2u-20u is not LOW:HIGH}
    units {--ic 2u:21u} {scuvi size: size: the top of the IC range, 21 uA, is not a whole number of DAC units of 2 uA}
    garbled {--gm 5x0u} {scuvi size: size: --gm = 5x0u is not a number}
    missing-table {--tables build/tests/converter/none} {scuvi size: tables: no table at *none/tt_025C_1v80/nfet_01v8.tab; run bin/scuvi tables}
    gm {--gm 500u} {scuvi size: size: no sizing meets the specification; nearest: supply current: *}
    vdd {--vdd 1.2} {scuvi size: size: no sizing meets the specification; nearest: *vdd = 1.2 V*}
} {
    test converter-refuse-$name "bin/scuvi size $arguments stops with the binding constraint and writes nothing" -body {
        size $name {*}$arguments
    } -match glob -result [list 1 $message 0]
}

# just past each constraint
test converter-tail-least "the N tail chosen gives the tuning ratio with its margin, one finger fewer does not" -body {
    set cell [scuvi::cells::n_model $sizes]
    set m7 [dict get $cell M7]
    set wanted [expr {$::scuvi::converter::tuning_ratio * [dict get $inputs vi_cell_n tuning_margin]}]
    set arguments [list $corner_tables $names $cell [dict get $m7 model] [dict get $m7 l] \
        [dict get $bias i0] [dict get $bias ic_top] [dict get $inputs bias_point output] $vdd $wanted]
    list [scuvi::converter::tail_tunes {*}$arguments [dict get $m7 fingers]] \
        [scuvi::converter::tail_tunes {*}$arguments [expr {[dict get $m7 fingers] - 1}]]
} -result {1 0}

test converter-p-tail-least "the P tail chosen holds the P input bound, one finger fewer does not" -body {
    set tail [dict get $sizes vi_cell_p M7]
    set currents [list [dict get $bias ic_p] [expr {[dict get $bias ic_top] * [dict get $inputs target ic_p_ratio]}]]
    set arguments [list $corner_tables [dict get $sizes vi_cell_p M1] [dict get $tail model] [dict get $tail l] $currents $vdd]
    list [scuvi::converter::p_tail_holds {*}$arguments [dict get $tail fingers]] \
        [scuvi::converter::p_tail_holds {*}$arguments [expr {[dict get $tail fingers] - 1}]]
} -result {1 0}

test converter-pair-area "a Pelgrom area just past the N triple's is refused, the triple's own is taken" -body {
    set triple [dict get $sizes vi_cell_n M1]
    set area [expr {[scuvi::sizes::width $triple] * [dict get $triple l]}]
    set target [dict create gm [dict get $bias gm_cell] ic_n [dict get $bias ic_n] \
        common_mode [dict get $inputs bias_point common_mode] output [dict get $inputs bias_point output]]
    set table [dict get $corner_tables [dict get $inputs target corner] [dict get $triple model]]
    set choice [dict merge [dict get $inputs vi_cell_n triple] \
        [dict create gm_tolerance [dict get $inputs vi_cell_n gm_tolerance] area_least $area]]
    set taken [dict get [scuvi::size::size_triple $table $choice $target] fingers]
    dict set choice area_least [expr {$area + 0.01}]
    list $taken [catch {scuvi::size::size_triple $table $choice $target} message] \
        [string match "*gate area of at least [format %.3g [expr {$area + 0.01}]] um2*" $message]
} -result {3 1 1}

# offset between the cells
# By hand, with the kit's pair coefficients (A_VT of 7.716, 15.401 and 8.282 mV um for
# nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8, 4.746 mV um for nfet_01v8 with its size factors
# 1.008, 1.02625 and 1.0025 at 4 by 4 um): pairs 7.716/sqrt(32) = 1.3640 mV and
# 15.401/sqrt(60) = 1.9883 mV, copies 8 x 8.282/sqrt(32) = 1.1712 % and
# 10 x 4.746 x 1.03706/sqrt(16) = 1.2305 %, each times 6 uA / 50 uS = 0.12 V, so
# sqrt(1.3640^2 + 1.9883^2 + 1.4054^2 + 1.4766^2) = 3.1574 mV.
set between_n {model nfet_01v8_lvt w 2 l 4 fingers 4}
set between_p {model pfet_01v8_lvt w 2 l 6 fingers 5}
set between_plan {
    current_sense_n {M1 {model pfet_01v8 w 2 l 4 fingers 16 gm_id 8} M4 {model pfet_01v8 w 2 l 4 fingers 4 gm_id 8}}
    current_sense_p {M1 {model nfet_01v8 w 2 l 4 fingers 8 gm_id 10} M4 {model nfet_01v8 w 2 l 4 fingers 2 gm_id 10}}
}

test converter-between-hand "the offset between the cells is the hand sum of both pairs and the two copies into node X" -body {
    lassign [scuvi::converter::between_cells $inputs $between_n 12.5 $between_p 12.5 $between_plan] sigma pair_n pair_p copies
    lmap value [list $sigma $pair_n $pair_p $copies] hand {3.1574 1.3640 1.9883 2.0386} {
        expr {abs($value * 1e3 - $hand) < 2e-4 * $hand}
    }
} -result {1 1 1 1}

test converter-between-smaller "each copy pair is taken at its smaller device, in both orders" -body {
    set swapped $between_plan
    dict set swapped current_sense_n M1 [dict get $between_plan current_sense_n M4]
    dict set swapped current_sense_n M4 [dict get $between_plan current_sense_n M1]
    expr {[lindex [scuvi::converter::between_cells $inputs $between_n 12.5 $between_p 12.5 $swapped] 0] ==
        [lindex [scuvi::converter::between_cells $inputs $between_n 12.5 $between_p 12.5 $between_plan] 0]}
} -result 1

test converter-between-missing "a plan without the P-side copy into node X fails" -body {
    set short $between_plan
    dict unset short current_sense_p M4
    scuvi::converter::between_cells $inputs $between_n 12.5 $between_p 12.5 $short
} -returnCodes error -result "converter: the plan has no M4 in current_sense_p for the copy pair M1/M4"

test converter-between-garbled "a copy of a garbled finger count fails" -body {
    set garbled $between_plan
    dict set garbled current_sense_n M4 fingers four
    scuvi::converter::between_cells $inputs $between_n 12.5 $between_p 12.5 $garbled
} -returnCodes error -result "converter: M4 of current_sense_n has no positive fingers for the copy pair M1/M4: model pfet_01v8 w 2 l 4 fingers four gm_id 8"

test converter-codes "codes run from 1 to the full scale, and never past the top of the range" -body {
    list [scuvi::converter::codes [dict get $inputs target]] \
        [scuvi::converter::codes [dict merge [dict get $inputs target] {gm 100e-6}]] \
        [scuvi::converter::codes [dict merge [dict get $inputs target] {ic_range {2e-6 4e-6}}]]
} -result {{1 2} {1 2 3 4} {1 2}}

test converter-plan-vdsat "a plan device keeps its VDSAT bound and is the least area that does" -body {
    set table [dict get $corner_tables [dict get $inputs target corner] nfet_01v8]
    set size [scuvi::converter::plan_device $table nfet_01v8 100e-6 0.15 test]
    set fewer [dict get $size fingers]
    incr fewer -1
    set point [scuvi::tables::lookup $table [dict get $size l] 0.3 0 density [expr {100e-6 / $fewer}]]
    list [expr {$fewer > 0}] [expr {[dict get $size vdsat] <= 0.15}] [expr {[dict get $point vdsat] > 0.15}]
} -result {1 1 1}

test converter-plan-refused "a plan current that no device carries within its VDSAT is refused" -body {
    set table [dict get $corner_tables [dict get $inputs target corner] nfet_01v8]
    scuvi::converter::plan_device $table nfet_01v8 1e-3 0.02 {test M1}
} -returnCodes error -match glob -result {size: test M1: no nfet_01v8 of the tables' lengths and up to 64 fingers carries 1e+03 uA with VDSAT at most 0.02 V, tt_025C_1v80}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the P cell's loop, the sensing inputs and the bias lines
proc loop_quantities {copy {ic_p 3e-6}} {
    set quantities [scuvi::converter::quantities $::inputs 1 $copy 0.25 [dict get $::bias gm_cell]]
    dict set quantities ic_p $ic_p
    dict set quantities loop [expr {0.25 * $ic_p}]
    dict set quantities sense_p [expr {0.25 * $ic_p}]
    return $quantities
}
proc loop_sizes {inputs quantities} {
    set tables [dict get $::corner_tables [dict get $inputs target corner]]
    scuvi::converter::loop_cells $tables $inputs $quantities [scuvi::cells::n_model $::sizes]
}

test converter-loop-committed "the loop cells of the committed sizes follow from the loop section at the chosen copy scale" -body {
    set found [loop_sizes $inputs [loop_quantities [dict get $bias copy]]]
    set differ {}
    foreach cell {vi_cell_p current_sense_n current_sense_p bias_lines} {
        dict for {name size} [dict get $found $cell] {
            if {[dict filter $size key model w l fingers] ne [dict get $sizes $cell $name]} {
                lappend differ "$cell $name"
            }
        }
    }
    set differ
} -result {}

test converter-loop-copy-scale "each shunt has its copy's fingers over the copy scale, in both orders of scale" -body {
    set quarter [loop_sizes $inputs [loop_quantities 0.25]]
    set eighth [loop_sizes $inputs [loop_quantities 0.125]]
    list [dict get $quarter current_sense_n M1 fingers] [dict get $quarter current_sense_p M1 fingers] \
        [dict get $eighth current_sense_n M1 fingers] [dict get $eighth current_sense_p M1 fingers]
} -result {16 8 32 16}

test converter-loop-copy-whole "a copy scale that asks for a part of a finger is refused" -body {
    loop_sizes $inputs [loop_quantities 0.3]
} -returnCodes error -match glob -result {size: loop current_sense_n M1: the copy M4 of 4 fingers at a copy scale of 0.3 asks for 13.3 fingers, not a whole number}

test converter-loop-copy-past "shunts of 50 fingers, the kit's widest bins at 2 um, are taken, one of 51 is refused" -body {
    set wide $inputs
    foreach {cell copies} {current_sense_n M4 current_sense_p {M4 M5}} {
        foreach copy $copies {
            dict set wide loop $cell $copy fingers 4
        }
    }
    set taken [loop_sizes $wide [loop_quantities 0.08]]
    list [dict get $taken current_sense_n M1 fingers] [dict get $taken current_sense_p M1 fingers] \
        [catch {loop_sizes $wide [loop_quantities [expr {4.0 / 51}]]} message] $message
} -result {50 50 1 {size: loop current_sense_n M1 has a total width of 102 um (51 fingers of 2 um), past the 100 um that the kit's bins of pfet_01v8 cover at l = 4 um, the nearest allowed is 50 fingers}}

# the hand-over copies take M4's fingers times their current over M4's
test converter-loop-from "each hand-over copy takes a quarter of the N-side copy's fingers at IC_P = 1.5 IC_N, and the P-side amplifiers' tails a quarter of the pl diode" -body {
    set found [loop_sizes $inputs [loop_quantities [dict get $bias copy]]]
    list [dict get $found current_sense_n M4 fingers] [dict get $found current_sense_n M7 fingers] \
        [dict get $found current_sense_n M8 fingers] [dict get $found bias_lines M8 fingers] \
        [dict get $found current_sense_p M8 fingers] [dict get $found current_sense_p M3 fingers]
} -result {4 1 1 4 1 4}

test converter-loop-from-whole "a hand-over current that is no whole number of M4's fingers is refused" -body {
    set changed $inputs
    dict set changed target ic_p_ratio 1.6
    set quantities [scuvi::converter::quantities $changed 1 [dict get $bias copy] [dict get $bias line] \
        [expr {[dict get $inputs target gm] / 2}]]
    loop_sizes $changed $quantities
} -returnCodes error -match glob -result {size: loop current_sense_n M7: 0.188 uA from M4 of 4 fingers at 0.625 uA asks for 1.2 fingers, not a whole number}

test converter-loop-from-missing "a device scaled from one that its cell does not have is refused" -body {
    set changed $inputs
    dict set changed loop current_sense_n M7 from M40
    loop_sizes $changed [loop_quantities [dict get $bias copy]]
} -returnCodes error -result {size: loop current_sense_n M7: current_sense_n has no device M40 with a current to scale from}

test converter-loop-from-size "a device scaled from another of a different length is refused" -body {
    set changed $inputs
    dict set changed loop current_sense_n M7 l 2
    loop_sizes $changed [loop_quantities [dict get $bias copy]]
} -returnCodes error -result {size: loop current_sense_n M7: l = 2 um differs from the 4 um of M4, so it would not copy its current}

# the hand-over floor: the P cell's trough at the THD peak against the N-side input's floor
proc trough_case {copy} {
    set quantities [loop_quantities $copy]
    set loop [loop_sizes $::inputs $quantities]
    scuvi::converter::trough_margins $::corner_tables $::inputs [dict get $::sizes vi_cell_p M1] $loop $quantities
}

test converter-trough-committed "the committed sizes hold the P trough at least 20 % over the floor of 0.1875 uA at every corner" -body {
    set least [scuvi::converter::least_trough [trough_case [dict get $bias copy]]]
    lassign $least margin corner trough floor
    list [expr {$margin >= 0.2}] [format %.4f [expr {$floor * 1e6}]] [llength [dict keys [trough_case [dict get $bias copy]]]]
} -result {1 0.1875 11}

# a second simulation at tt: the schematic P cell at vcm = 0.3 V and the THD peak, its outputs
# held at the P-side sensing node, against the tables' trough. The square law of the tables
# read 0.887 uA against ngspice's 1.022 uA when this case was written, 13 % low, on the side
# that understates the margin; the case holds it within 20 % and under ngspice.
test converter-trough-ngspice "the trough at tt lies within 20 % under ngspice's P cell at vcm = 0.3 V and vin = 0.2 V" -body {
    lassign [dict get [trough_case [dict get $bias copy]] tt_025C_1v80] margin trough floor
    set netlist "[read_text [file join $root cells vi_cell_p.spice]][read_text [file join $root cells bias_lines.spice]]"
    set corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25]
    set path [file join $runs p_trough p_trough.sp]
    scuvi::netlist::write $path [scuvi::check::around [file join $root tests cases p_trough.sp] tt \
        "tests/converter.test from tests/cases/p_trough.sp" $corner $netlist]
    set figures [dict get [scuvi::ngspice::run $path [file join $runs p_trough] -figures {trough_ua 1 peak_ua 1}] figures]
    set p_trough_ua [dict get $figures trough_ua]
    list [expr {abs($trough * 1e6 / $p_trough_ua - 1) < 0.20}] [expr {$trough * 1e6 < $p_trough_ua}] \
        [expr {[dict get $figures peak_ua] > 3 * $p_trough_ua}]
} -cleanup {
    unset -nocomplain p_trough_ua
} -result {1 1 1}

test converter-trough-least "the least margin is found in both orders of two corners" -body {
    set a [dict create one {0.5 1e-6 2e-7} two {0.3 1e-6 2e-7}]
    set b [dict create two {0.3 1e-6 2e-7} one {0.5 1e-6 2e-7}]
    list [lrange [scuvi::converter::least_trough $a] 0 1] [lrange [scuvi::converter::least_trough $b] 0 1]
} -result {{0.3 two} {0.3 two}}

test converter-trough-garbled "a margin that is not a number, or no corner at all, fails" -body {
    list [catch {scuvi::converter::least_trough [dict create one {NaN 1e-6 2e-7}]} message] $message \
        [catch {scuvi::converter::least_trough {}} message] $message
} -result {1 {size: hand-over floor: the margin at one is NaN, not a number} 1 {size: hand-over floor: no corner to judge}}

test converter-trough-short "a margin just under the one asked for is refused, one just over it is taken" -body {
    list [scuvi::converter::trough_short {0.2001 tt 1e-6 1.875e-7} 0.2] \
        [scuvi::converter::trough_short {0.1999 tt 1e-6 1.875e-7} 0.2]
} -result {{} {hand-over floor: the P cell's trough at the THD peak gives its selector input 20.0 % over the floor of 0.188 uA at tt, short of 20 %}}

test converter-trough-no-handover "sizes without the hand-over copy M7 fail" -body {
    set quantities [loop_quantities [dict get $bias copy]]
    set loop [loop_sizes $inputs $quantities]
    dict unset loop current_sense_n M7
    scuvi::converter::trough_margins $corner_tables $inputs [dict get $sizes vi_cell_p M1] $loop $quantities
} -returnCodes error -result {size: hand-over floor: the sizes give no current_sense_n M7}

test converter-loop-sink "M15 takes the skg diode's fingers times IC_P and the loop current over the loop current" -body {
    set found [loop_sizes $inputs [loop_quantities [dict get $bias copy]]]
    set line [dict get $found bias_lines M7]
    list [dict get $found vi_cell_p M15 fingers] [dict get $line fingers] \
        [format %.3g [expr {[dict get $found vi_cell_p M15 current] * 1e6}]] [format %.3g [expr {[dict get $line current] * 1e6}]]
} -result {15 3 3.75 0.75}

test converter-loop-line-whole "a current that is no whole multiple of its line's finger current is refused" -body {
    set changed $inputs
    dict set changed loop vi_cell_p M15 current {ic_p + 1.1 * loop}
    loop_sizes $changed [loop_quantities [dict get $bias copy]]
} -returnCodes error -match glob -result {size: loop vi_cell_p M15: 3.82 uA from the skg diode of 3 fingers at 0.75 uA asks for 15.3 fingers, not a whole number}

test converter-loop-line-size "a device whose unit differs from its line's diode is refused" -body {
    set changed $inputs
    dict set changed loop vi_cell_p M14 l 2
    loop_sizes $changed [loop_quantities [dict get $bias copy]]
} -returnCodes error -result {size: loop vi_cell_p M14: l = 2 um differs from the 1 um of the pl diode, so it would not copy its current}

test converter-loop-no-fingers "a unit with no fingers, copy or line is refused" -body {
    set changed $inputs
    dict set changed loop vi_cell_p M16 [dict remove [dict get $inputs loop vi_cell_p M16] fingers]
    loop_sizes $changed [loop_quantities [dict get $bias copy]]
} -returnCodes error -result {size: loop vi_cell_p M16 gives no fingers, copy, line or from}

# the loop's operating point from the tables
test converter-source-linear "below the tables' least VDS the current of M5 falls linearly to zero" -body {
    set tables [dict get $corner_tables [dict get $inputs target corner]]
    set cell [scuvi::cells::n_model $sizes]
    set vsg [scuvi::tuning::mirror_gate $tables $cell [dict get $bias ic_n] $vdd]
    set at [scuvi::tuning::source_current $tables $cell $vsg 0.1]
    set half [scuvi::tuning::source_current $tables $cell $vsg 0.05]
    list [scuvi::tuning::source_current $tables $cell $vsg 0] [format %.6f [expr {$half / $at}]] \
        [expr {$at < [scuvi::tuning::source_current $tables $cell $vsg 0.3]}]
} -result {0.0 0.500000 1}

test converter-loop-holds "at the nominal IC the loop holds M3 within 2 % of the current M4 carries, and M3 takes what the sink leaves of M5's current" -body {
    set tables [dict get $corner_tables [dict get $inputs target corner]]
    set cell [scuvi::cells::n_model $sizes]
    set point [scuvi::tuning::loop $tables $cell \
        [dict get $bias ic_n] [dict get $inputs bias_point common_mode] [dict get $inputs bias_point output] $vdd]
    set sink [scuvi::size::sink_current $tables $cell [dict get $bias ic_n] [dict get $point g7]]
    list [expr {abs([dict get $point i3] / [dict get $bias ic_n] - 1) < 0.02}] \
        [expr {abs(([dict get $point delivered] - [dict get $point i3]) / $sink - 1) < 1e-3}]
} -result {1 1}

test converter-loop-starved "at 20 uA and NMOS slow, PMOS fast, -40 C, a tail of one finger needs a gate over the ceiling that M13 leaves, and M3 gets less than IC" -body {
    set cell [scuvi::cells::n_model $sizes]
    set narrow [dict replace $cell M7 [dict replace [dict get $cell M7] fingers 1]]
    set point [scuvi::tuning::loop [dict get $corner_tables fs_n40C_1v80] $narrow \
        [dict get $bias ic_top] 1.4 [dict get $inputs bias_point output] $vdd]
    list [expr {[dict get $point g7] <= [dict get $point ceiling]}] \
        [expr {[dict get $point ceiling] - [dict get $point g7] < 1e-3}] \
        [expr {[dict get $point i3] < 0.95 * [dict get $bias ic_top]}]
} -result {1 1 1}

test converter-loop-top "at 20 uA and NMOS slow, PMOS fast, -40 C, the sized tail stays under the ceiling and M3 carries IC within 5 %" -body {
    set point [scuvi::tuning::loop [dict get $corner_tables fs_n40C_1v80] [scuvi::cells::n_model $sizes] \
        [dict get $bias ic_top] 1.4 [dict get $inputs bias_point output] $vdd]
    list [expr {[dict get $point g7] < [dict get $point ceiling]}] \
        [expr {abs([dict get $point i3] / [dict get $bias ic_top] - 1) < 0.05}]
} -result {1 1}

# pieces of the N loop
proc outcome {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [expr {$code ? [dict get $options -errorcode] : ""}] $message]
}

test converter-loop-share "M5 over M4 gives the loop share, one finger over gives 1/8, equal fingers or another length is refused" -body {
    set cell [scuvi::cells::n_model $sizes]
    set m4 [dict get $cell M4]
    set one [dict replace $cell M5 [dict replace $m4 fingers [expr {[dict get $m4 fingers] + 1}]]]
    set equal [dict replace $cell M5 $m4]
    set longer [dict replace $cell M5 [dict replace [dict get $cell M5] l 2]]
    list [scuvi::size::loop_share $cell] [scuvi::size::loop_share $one] \
        [lindex [outcome {scuvi::size::loop_share $equal}] 2] [lindex [outcome {scuvi::size::loop_share $longer}] 2]
} -result {0.25 0.125 {size: M5 of 8 fingers over M4 of 8 leaves no loop current} {size: vi_cell_n M5: l = 2 um differs from the 1 um of M4, so it would not copy its current}}

test converter-loop-share-garbled "a garbled finger count of M5 stops the loop share" -body {
    set cell [scuvi::cells::n_model $sizes]
    set garbled [dict replace $cell M5 [dict replace [dict get $cell M5] fingers 1x0]]
    lindex [outcome {scuvi::size::loop_share $garbled}] 0
} -result 1

test converter-held-drain "the held M3 drain falls from 2 to 20 uA, and the ceiling is the drain less VDSAT13" -body {
    set tables [dict get $corner_tables tt_025C_1v80]
    set cell [scuvi::cells::n_model $sizes]
    set low [scuvi::size::held_drain $tables $cell 2e-6 $vdd]
    set high [scuvi::size::held_drain $tables $cell 20e-6 $vdd]
    list [expr {[dict get $high d3] < [dict get $low d3]}] \
        [expr {abs([dict get $low ceiling] - ([dict get $low d3] - [dict get $low vdsat13])) < 1e-12}] \
        [expr {abs([dict get $low d3] - ($vdd - [dict get $low vsg18] + [dict get $low vsg13])) < 1e-5}] \
        [expr {abs([dict get $high loop] - 5e-6) < 1e-15}]
} -result {1 1 1 1}

test converter-sink-current "the sink carries nothing at VDS = 0, half its current at half the tables' lowest VDS, and its loop current within 10 % at 0.5 V" -body {
    set tables [dict get $corner_tables tt_025C_1v80]
    set cell [scuvi::cells::n_model $sizes]
    set low [lindex [dict get $tables [dict get $cell M14 model] drains] 0]
    set full [scuvi::size::sink_current $tables $cell 2e-6 $low]
    set half [scuvi::size::sink_current $tables $cell 2e-6 [expr {$low / 2}]]
    list [scuvi::size::sink_current $tables $cell 2e-6 0.0] [expr {abs($half / $full - 0.5) < 1e-9}] \
        [expr {abs([scuvi::size::sink_current $tables $cell 2e-6 0.5] / 0.5e-6 - 1) < 0.10}]
} -result {0.0 1 1}

test converter-sink-copy "M14 must copy the nl diode: another length is an error, two fingers are refused" -body {
    set cell [dict get $inputs fixed vi_cell_n]
    set longer [dict replace $cell M14 [dict replace [dict get $cell M14] l 2]]
    set doubled [dict replace $cell M14 [dict replace [dict get $cell M14] fingers 2]]
    list [scuvi::converter::n_sink $inputs $cell 2e-6] [lindex [outcome {scuvi::converter::n_sink $inputs $longer 2e-6}] 2] \
        [lrange [outcome {scuvi::converter::n_sink $inputs $doubled 2e-6}] 0 1]
} -result {{} {size: vi_cell_n M14: l = 2 um differs from the 1 um of the nl diode M9 of bias_lines, so it would not copy its current} {1 {SCUVI REFUSED}}}

test converter-whole-fingers "a whole finger count passes, half a finger is refused" -body {
    list [scuvi::converter::whole_fingers 10.0 M5 test] [scuvi::converter::whole_fingers 9.9999999 M5 test] \
        [lrange [outcome {scuvi::converter::whole_fingers 10.5 M5 test}] 0 1]
} -result {10 10 {1 {SCUVI REFUSED}}}

# the tuning ratio from the tables against the extracted cell
test converter-tuning-extracted "the tables' tuning ratio lies within 10 % of the extracted cell's at every corner" -body {
    set run [file join $root build signoff vi_converter spec vi_cell_n_tune]
    set far {}
    foreach name $names {
        set log [file join $run $name run.log]
        if {![file readable $log]} {
            error "no sign-off run log at $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^tuning_ratio\s*=\s*(\S+)} $text -> extracted]} {
            error "$log holds no tuning_ratio"
        }
        set predicted [dict get [scuvi::tuning::ratio [dict get $corner_tables $name] [scuvi::cells::n_model $sizes] \
            [dict get $bias i0] [dict get $bias ic_top] 1.4 [dict get $inputs bias_point output] $vdd] ratio]
        if {abs($predicted / $extracted - 1) > 0.10} {
            lappend far [format "%s %.3f %.3f" $name $predicted $extracted]
        }
    }
    set far
} -result {}

# the current of each gate line at its net, by the bias file's names
set line_currents {pgate ic_n cgn sense_n nl sense_n cgp sense_p cgl loop skg loop pl loop}

# The value of a source's first current: a number with u, {name} of a .param, or the first
# value after the start of a pwl.
proc bench_current {text value} {
    if {[regexp {^pwl\(0 (\S+)} $value -> first]} {
        set value $first
    }
    # a source at a multiple of a bench's code, {name*code}, reads at code 1, where the bench starts
    if {[regexp {^\{(\w+)\*code\}$} $value -> name]} {
        if {![regexp -line {^\.param code = 1$} $text]} {
            error "a source at {$name*code} in a bench that does not start at code 1"
        }
        set value "{$name}"
    }
    if {[regexp {^\{(\w+)\}$} $value -> name]} {
        if {![regexp -line "^\\.param $name = (\\S+)u\$" $text -> number]} {
            error "no .param $name in micro-amperes"
        }
        return [expr {$number * 1e-6}]
    }
    if {![regexp {^([0-9.]+)u$} $value -> number]} {
        error "cannot read the current $value"
    }
    return [expr {$number * 1e-6}]
}

test converter-benches-nominal "every cell bench feeds each gate line, and names each current, as the bias file gives it" -body {
    set found {}
    set wrong {}
    foreach path [lsort [glob -directory [file join $root benches] vi_cell_*.sp current_sense_*.sp]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\.param (ic_n|ic_p|sense_n|sense_p|loop) = ([0-9.]+)u$} $line -> name number]} {
                if {abs($number * 1e-6 - [dict get $bias $name]) > 1e-12} {
                    lappend wrong "[file tail $path] $name $number"
                }
                continue
            }
            if {![regexp {^i\w+ (\S+) (\S+) (.*)$} $line -> plus minus value]} continue
            set net [expr {$plus eq "vdd" ? $minus : $plus}]
            if {![dict exists $line_currents $net]} continue
            set wanted [dict get $bias [dict get $line_currents $net]]
            set given [bench_current $text $value]
            lappend found $net
            if {abs($given - $wanted) > 1e-12} {
                lappend wrong "[file tail $path] $net $given"
            }
        }
    }
    list [lsort -unique $found] $wrong
} -result {{cgl cgn cgp nl pgate pl skg} {}}

cleanupTests

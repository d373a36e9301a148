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
    set cell [dict get $sizes vi_cell_n]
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

# the loop's operating point from the tables
test converter-source-linear "below the tables' least VDS the current of M5 falls linearly to zero" -body {
    set tables [dict get $corner_tables [dict get $inputs target corner]]
    set cell [dict get $sizes vi_cell_n]
    set vsg [scuvi::tuning::mirror_gate $tables $cell [dict get $bias ic_n] $vdd]
    set at [scuvi::tuning::source_current $tables $cell $vsg 0.1]
    set half [scuvi::tuning::source_current $tables $cell $vsg 0.05]
    list [scuvi::tuning::source_current $tables $cell $vsg 0] [format %.6f [expr {$half / $at}]] \
        [expr {$at < [scuvi::tuning::source_current $tables $cell $vsg 0.3]}]
} -result {0.0 0.500000 1}

test converter-loop-holds "at the nominal IC the loop holds M3 within 2 % of the current M4 carries" -body {
    set point [scuvi::tuning::loop [dict get $corner_tables [dict get $inputs target corner]] [dict get $sizes vi_cell_n] \
        [dict get $bias ic_n] [dict get $inputs bias_point common_mode] [dict get $inputs bias_point output] $vdd]
    list [expr {abs([dict get $point i3] / [dict get $bias ic_n] - 1) < 0.02}] \
        [expr {abs([dict get $point delivered] / [dict get $point i3] - 1) < 1e-3}]
} -result {1 1}

test converter-loop-starved "at 20 uA and NMOS slow, PMOS fast, -40 C, M5 leaves saturation and M3 gets less than IC" -body {
    set point [scuvi::tuning::loop [dict get $corner_tables fs_n40C_1v80] [dict get $sizes vi_cell_n] \
        [dict get $bias ic_top] 1.4 [dict get $inputs bias_point output] $vdd]
    expr {[dict get $point i3] < 0.95 * [dict get $bias ic_top]}
} -result 1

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
        set predicted [dict get [scuvi::tuning::ratio [dict get $corner_tables $name] [dict get $sizes vi_cell_n] \
            [dict get $bias i0] [dict get $bias ic_top] 1.4 [dict get $inputs bias_point output] $vdd] ratio]
        if {abs($predicted / $extracted - 1) > 0.10} {
            lappend far [format "%s %.3f %.3f" $name $predicted $extracted]
        }
    }
    set far
} -result {}

test converter-benches-nominal "the cell benches bias the N cell at the nominal IC_N of the sizing" -body {
    set found {}
    foreach bench {vi_cell_n_gm vi_cell_n_thd} {
        set channel [open [file join $root benches $bench.sp] r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^ibias ibias 0 (\S+)u$} $text -> value]} {
            error "benches/$bench.sp has no ibias line"
        }
        lappend found [expr {abs($value * 1e-6 - [dict get $bias ic_n]) < 1e-12}]
    }
    set found
} -result {1 1}

cleanupTests

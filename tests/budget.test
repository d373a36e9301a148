package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build budget tests]
file delete -force $runs
file mkdir $runs
if {[file join $root lib] ni $::auto_path} {
    lappend ::auto_path [file join $root lib]
}
package require scuvi::budget
package require scuvi::corners
package require scuvi::sizes
package require scuvi::size
package require scuvi::cells
package require scuvi::resistor
package require scuvi::ngspice

set limits [file join $root signoff vi_converter.limits.toml]
set corners [scuvi::corners::read $limits]
set cell [scuvi::cells::n_model [scuvi::sizes::read [file join $root design vi_converter.sizes]]]
set budget_paths {n_bias_diode n_reference n_loop n_gate_line n_input}

# cell bench of benches/vi_cell_n_gm.sp at vin = 0, at twice its IC with the lines alike
set budget_bench {ic 4e-6 vcm 1.2 vout 1.6 vdd 1.8}

# The count at every corner takes about 12 s, so it is worked once here. A failure is kept
# and raised by every case that needs it, rather than stopping the file.
set budget_failed [catch {
    scuvi::budget::n_cell_corners [file join $root build tables] $corners $cell \
        {*}[lmap key {ic vcm vout vdd} {dict get $budget_bench $key}]
} budget_counts]

proc budget_counts {} {
    if {$::budget_failed} {
        error "count failed: $::budget_counts"
    }
    return $::budget_counts
}

# The operating point of the cell bench takes one ngspice run, shared by the cases that
# compare with it; its result or failure is kept as for the count.
proc budget_operating {} {
    if {![info exists ::budget_operating]} {
        set ::budget_operating_failed [catch {
            dict get [scuvi::ngspice::run [file join $::cases budget_vi_cell_n.sp] [file join $::runs vi_cell_n_tt] \
                -figures {vdd_ua 1 n_bias_diode_ua 1 n_reference_ua 1 n_loop_ua 1 n_gate_line_ua 1 n_input_ua 1}] figures
        } ::budget_operating]
    }
    if {$::budget_operating_failed} {
        error "operating point failed: $::budget_operating"
    }
    return $::budget_operating
}

proc budget_spread {} {
    return [scuvi::budget::spread [dict map {corner count} [budget_counts] {dict get $count total}]]
}

proc microamperes {value} {
    return [format %.3f [expr {$value * 1e6}]]
}

# cards by hand: R at 0.8 of 25 C at 125 C and 1.13 at -40 C, res low at 0.8 of nominal
set budget_cards {
    nom {rs 2000 tc1 -2e-3 tc2 0 tnom 25}
    low {rs 1600 tc1 -2e-3 tc2 0 tnom 25}
}
set budget_corners {
    {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    {name tt_n40C_1v80 process tt vdd 1.8 temp -40}
    {name sf_125C_1v80 process sf vdd 1.8 temp 125}
}
set budget_even {tt_025C_1v80 1.0 tt_n40C_1v80 1.0 sf_125C_1v80 1.04}

set budget_plan {
    {vi_cell_n n_input {2 * ic_n} {N-side sensing inputs, M1 and M2, tail}}
    {vi_cell_p p_reference {ic_p} {tail, M3, loop sink}}
    {current_sense n_bias {2 * share * ic_n} {two N-side inputs}}
    {output_stage quiescent {quiescent * (1 + gain)} {class AB diodes and output}}
    {bias_reference core {2 * reference} {two core branches}}
}
set budget_quantities {ic_n 2e-6 ic_p 3e-6 share 0.25 quiescent 0.5e-6 gain 4 reference 1e-6}

proc budget_currents {paths quantities} {
    lmap path [scuvi::budget::evaluate $paths $quantities] {
        list [dict get $path cell] [dict get $path name] [microamperes [dict get $path current]]
    }
}

# the N cell against ngspice
test budget-n-cell-ngspice "the count of vi_cell_n at tt agrees with ngspice's operating point within 1 % on every path and the vdd pin" -body {
    set operating [budget_operating]
    set count [dict get [budget_counts] tt_025C_1v80]
    set compared [list vdd [dict get $count bench] [dict get $operating vdd_ua]]
    foreach name $budget_paths {
        lappend compared $name [dict get $count paths $name] [dict get $operating ${name}_ua]
    }
    set misses {}
    foreach {name counted printed} $compared {
        set ratio [expr {$counted * 1e6 / $printed}]
        puts [format "budget: vi_cell_n at tt_025C_1v80, %-15s counted %6.3f uA, ngspice %6.3f uA (%+.2f %%)" \
            $name [microamperes $counted] $printed [expr {100 * ($ratio - 1)}]]
        if {abs($ratio - 1) > 0.01} {
            lappend misses $name
        }
    }
    set misses
} -result {}

# The bench runs at tt only, so the bias diode is compared there.
test budget-n-cell-bench "the cell bench's vdd pin carries every path but the input pair, and the bias diode at tt is within 1 % of ngspice's M1 of bias_lines" -body {
    set count [dict get [budget_counts] tt_025C_1v80]
    set paths [dict get $count paths]
    set sum [expr {[dict get $paths n_bias_diode] + [dict get $paths n_reference] \
        + [dict get $paths n_loop] + [dict get $paths n_gate_line]}]
    set diode [dict get [budget_operating] n_bias_diode_ua]
    set ratio [expr {[dict get $paths n_bias_diode] * 1e6 / $diode}]
    puts [format "budget: vi_cell_n at tt_025C_1v80, bias diode counted %6.3f uA, ngspice %6.3f uA (%+.2f %%)" \
        [microamperes [dict get $paths n_bias_diode]] $diode [expr {100 * ($ratio - 1)}]]
    list [expr {abs([dict get $count bench] - $sum) < 1e-15}] \
        [expr {abs([dict get $count total] - $sum - [dict get $paths n_input]) < 1e-15}] \
        [expr {abs($ratio - 1) <= 0.01}]
} -result {1 1 1}

test budget-n-cell-corners "the count runs at all eleven corners, and its spread stays within 10 % of tt" -body {
    set factors [budget_spread]
    set sorted [lsort -real -stride 2 -index 1 $factors]
    lassign [lrange $sorted 0 1] low_corner low
    lassign [lrange $sorted end-1 end] high_corner high
    puts [format "budget: vi_cell_n total over %d corners, %+.2f %% (%s) to %+.2f %% (%s) of tt" \
        [dict size $factors] [expr {100 * ($low - 1)}] $low_corner [expr {100 * ($high - 1)}] $high_corner]
    puts [scuvi::budget::n_cell_table [budget_counts] $corners]
    list [dict size $factors] [dict get $factors tt_025C_1v80] [expr {$low > 0.9 && $high < 1.1}]
} -result {11 1.0 1}

# evaluate
test budget-evaluate-hand "each path of a plan comes out as computed by hand" -body {
    budget_currents $budget_plan $budget_quantities
} -result {{vi_cell_n n_input 4.000} {vi_cell_p p_reference 3.000} {current_sense n_bias 1.000} {output_stage quiescent 2.500} {bias_reference core 2.000}}

test budget-evaluate-functions "min, max and numbers with leading zeros read as decimal" -body {
    budget_currents {
        {output_stage larger {max(ic_n, ic_p) - min(ic_n, ic_p)} {hand-over constant}}
        {bias_reference startup {010e-7} {start-up}}
        {bias_reference dac {copies * unit} {DAC}}
    } [dict merge $budget_quantities {copies 010 unit 1e-7}]
} -result {{output_stage larger 1.000} {bias_reference startup 1.000} {bias_reference dac 1.000}}

foreach {name expression message} {
    unknown-variable {2 * ic_x} {budget: current_sense n_bias: unknown variable ic_x in {2 * ic_x}}
    garbled {2 * * ic_n} {budget: current_sense n_bias: {2 * * ic_n} cannot be evaluated: missing operand at _@_}
    command {[exec true]} {budget: current_sense n_bias: {[exec true]} cannot be read at "[exec true"}
    dollar {$ic_n} {budget: current_sense n_bias: {$ic_n} cannot be read at "$ic_n"}
    unopened {ic_n) + (ic_p} {budget: current_sense n_bias: {ic_n) + (ic_p} cannot be read, a parenthesis closes that was not opened}
    unclosed {(ic_n + ic_p} {budget: current_sense n_bias: {(ic_n + ic_p} cannot be read, a parenthesis is left open}
    function {sqrt(ic_n)} {budget: current_sense n_bias: unknown function sqrt in {sqrt(ic_n)}}
    negative {ic_n - ic_p} {budget: current_sense n_bias: {ic_n - ic_p} gives a negative current, -1e-06 A}
    infinite {ic_n / 0} {budget: current_sense n_bias: {ic_n / 0} gives Inf A, which is not finite}
    empty { } {budget: current_sense n_bias: the expression is empty}
} {
    test budget-evaluate-$name "a path with the expression {$expression} fails naming the path" -body {
        scuvi::budget::evaluate [list {vi_cell_n n_input {2 * ic_n} {inputs}} \
            [list current_sense n_bias $expression {two N-side inputs}]] $budget_quantities
    } -returnCodes error -result $message
}

test budget-evaluate-quantity "a quantity that is not a number fails naming the path and the quantity" -body {
    scuvi::budget::evaluate {{current_sense n_bias {2 * share * ic_n} {inputs}}} {ic_n 2u share 0.25}
} -returnCodes error -result {budget: current_sense n_bias: the quantity ic_n = 2u is not a finite number}

test budget-evaluate-shape "a path of three fields fails" -body {
    scuvi::budget::evaluate {{current_sense n_bias {2 * ic_n}}} $budget_quantities
} -returnCodes error -result {budget: the path {current_sense n_bias {2 * ic_n}} is not {cell name expression about}}

test budget-evaluate-twice "a path given twice fails" -body {
    scuvi::budget::evaluate {{output_stage quiescent ic_n a} {output_stage quiescent ic_p b}} $budget_quantities
} -returnCodes error -result {budget: output_stage quiescent is given twice}

# limit
test budget-limit "the limit is the supply_current row's max, in A" -body {
    expr {[scuvi::budget::limit $limits] == 50e-6}
} -result 1

foreach {name file message} {
    missing budget_no_supply_current.limits.toml {budget: */budget_no_supply_current.limits.toml has no row supply_current}
    no-max budget_supply_current_no_max.limits.toml {budget: the row supply_current of */budget_supply_current_no_max.limits.toml has no max}
    unit budget_supply_current_in_ma.limits.toml {budget: the row supply_current of */budget_supply_current_in_ma.limits.toml is in mA, not uA}
    absent budget_absent.limits.toml {budget: cannot read */budget_absent.limits.toml}
} {
    test budget-limit-$name "the limits file $file fails" -body {
        scuvi::budget::limit [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# cases
test budget-multipliers-kit "the kit's cards give res low 2000 / 1700 and the card view 1 / R(T), here with no spread" -body {
    set cards [dict create nom [scuvi::resistor::card nom] low [scuvi::resistor::card low]]
    set even [dict create]
    foreach corner $corners {
        dict set even [dict get $corner name] 1.0
    }
    set found {}
    foreach case [scuvi::budget::multipliers $corners $even $cards] {
        if {[dict get $case name] ni [lmap corner $corners {dict get $corner name}]} {
            lappend found [dict get $case name] [format %.4f [dict get $case multiplier]]
        }
    }
    set found
} -result {res_low 1.1765 card_n40C 0.8533 card_res_low_n40C 1.0123 card_125C 1.2821 card_res_low_125C 1.4798}

test budget-multipliers-hand "each case's multiplier as computed by hand" -body {
    lmap case [scuvi::budget::multipliers $budget_corners $budget_even $budget_cards] {
        list [dict get $case name] [format %.4f [dict get $case multiplier]]
    }
} -result {{tt_025C_1v80 1.0000} {tt_n40C_1v80 1.0000} {sf_125C_1v80 1.0400} {res_low 1.3000} {card_n40C 0.8850} {card_res_low_n40C 1.1062} {card_125C 1.3000} {card_res_low_125C 1.6250}}

# 50 uA over 1.625, the card view at 125 C and res low with the spread of 1.04
foreach {name typical verdict} {
    under 30.76e-6 {ok 49.985}
    past 30.78e-6 {budget: card view at 125 C and res low (R 0.640 of nominal at 25 C), spread of NMOS fast, PMOS slow, 125 C draws 50.02 uA, past the limit of 50 uA by 0.02 uA}
} {
    test budget-hold-$name "a plan whose worst case is just $name 50 uA is [expr {$name eq "under" ? "taken" : "refused"}]" -body {
        set plan {{bias_reference core {reference} {everything}}}
        set count [scuvi::budget::count $plan [list reference $typical] $budget_corners $budget_even \
            $budget_cards [scuvi::budget::limit $limits]]
        set binding [dict get $count binding]
        if {[catch {scuvi::budget::hold $count} message]} {
            return $message
        }
        list ok [microamperes [dict get $binding total]]
    } -result $verdict
}

test budget-cases-margins "each case's total and margin, and the binding case, at a typical 20 uA" -body {
    set result [scuvi::budget::cases 20e-6 $budget_corners $budget_even $budget_cards 50e-6]
    list [lmap case [dict get $result cases] {
        list [dict get $case name] [microamperes [dict get $case total]] [microamperes [dict get $case margin]]
    }] [dict get $result binding name]
} -result {{{tt_025C_1v80 20.000 30.000} {tt_n40C_1v80 20.000 30.000} {sf_125C_1v80 20.800 29.200} {res_low 26.000 24.000} {card_n40C 17.699 32.301} {card_res_low_n40C 22.124 27.876} {card_125C 26.000 24.000} {card_res_low_125C 32.500 17.500}} card_res_low_125C}

foreach {order given} {
    larger-first {{name a margin 1e-6} {name b margin 3e-6}}
    larger-last {{name b margin 3e-6} {name a margin 1e-6}}
} {
    test budget-binding-$order "the case of least margin binds, given in either order" -body {
        dict get [scuvi::budget::binding $given] name
    } -result a
}

foreach {order spread} {
    hot-first {tt_025C_1v80 1.0 tt_n40C_1v80 1.05 sf_125C_1v80 1.0}
    cold-first {tt_025C_1v80 1.0 tt_n40C_1v80 1.0 sf_125C_1v80 1.05}
} {
    test budget-cases-binding-$order "with no card drift the widest corner binds among the corners, in either order" -body {
        set flat {nom {rs 2000 tc1 0 tc2 0 tnom 25} low {rs 2000 tc1 0 tc2 0 tnom 25}}
        set result [scuvi::budget::cases 40e-6 $budget_corners $spread $flat 50e-6]
        set corners_only [lrange [dict get $result cases] 0 2]
        list [dict get [scuvi::budget::binding $corners_only] name] [microamperes [dict get $result binding total]]
    } -result [list [expr {$order eq "hot-first" ? "tt_n40C_1v80" : "sf_125C_1v80"}] 42.000]
}

test budget-tie "on a tie the first case binds" -body {
    dict get [scuvi::budget::binding {{name a margin 1e-6} {name b margin 1e-6}}] name
} -result a

test budget-spread-no-typical "a spread without the typical corner fails" -body {
    scuvi::budget::spread {ss_n40C_1v80 1e-5}
} -returnCodes error -result {budget: no total at the typical corner tt_025C_1v80 to take the spread from}

test budget-cases-no-spread "a corner without its spread fails" -body {
    scuvi::budget::multipliers $budget_corners {tt_025C_1v80 1.0} $budget_cards
} -returnCodes error -result {budget: no corner spread at tt_n40C_1v80}

# the tables of the report
test budget-table "the path and case tables of the report" -body {
    set count [scuvi::budget::count $budget_plan $budget_quantities $budget_corners $budget_even \
        $budget_cards 50e-6]
    set lines [split [scuvi::budget::table $count] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 7] [lindex $lines 9] [lindex $lines 18] [lindex $lines end-1]
} -result {{| Cell | Path | What it is | Current at typical (uA) |} {| vi_cell_n | n_input | N-side sensing inputs, M1 and M2, tail | 4.00 |} {| total | | | 12.50 |} {| Case | Multiplier | Total (uA) | Margin (uA) |} {| card view at 125 C and res low (R 0.640 of nominal at 25 C), spread of NMOS fast, PMOS slow, 125 C | 1.625 | 20.31 | 29.69 |} {The binding case is card view at 125 C and res low (R 0.640 of nominal at 25 C), spread of NMOS fast, PMOS slow, 125 C, 20.31 uA against the limit of 50 uA.}}

test budget-converter "the example plan with the kit's cards and the N cell's spread binds in the card view at 125 C and res low" -body {
    set cards [dict create nom [scuvi::resistor::card nom] low [scuvi::resistor::card low]]
    set count [scuvi::budget::count $budget_plan $budget_quantities $corners [budget_spread] $cards \
        [scuvi::budget::limit $limits]]
    dict get $count binding name
} -result card_res_low_125C

cleanupTests

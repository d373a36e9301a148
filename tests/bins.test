package require tcltest 2.5
namespace import ::tcltest::*
package require scuvi::bins
package require scuvi::sizes
package require scuvi::size

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set run [file join $root build bins]
file delete -force $run
file mkdir $run
set kit [scuvi::bins::folder]

proc fault {model w l fingers} {
    scuvi::sizes::check_device [dict create model $model w $w l $l fingers $fingers]
}

# Runs bin/scuvi and returns its exit status and what it printed on stderr.
proc scuvi {args} {
    set command [list [info nameofexecutable] [file join $::root bin scuvi] {*}$args]
    set errors [file join $::run stderr.txt]
    set status 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set output [string trim [read $channel]]
    close $channel
    return [list $status $output]
}

# A model folder of links to the kit's files, with one file left out or put in its place.
proc model_folder {name flavour {replacement {}}} {
    set folder [file join $::run $name]
    file mkdir $folder
    foreach path [scuvi::bins::files $flavour $::kit] {
        set target [file join $folder [file tail $path]]
        if {[string match *__tt.pm3.spice $path]} {
            if {$replacement ne ""} {
                file copy $replacement $target
            }
            continue
        }
        file link -symbolic $target $path
    }
    return $folder
}

# bounds of each flavour, as read from the kit's tt model files
# flavour, least finger width, least length, largest width and length
foreach {flavour w_least l_least largest} {
    nfet_01v8 0.36 0.15 100
    nfet_01v8_lvt 0.42 0.15 100
    pfet_01v8 0.42 0.15 100
    pfet_01v8_lvt 0.42 0.35 100
} {
    test bins-$flavour-w-least "$flavour: w at the least bin is taken" -body {
        fault $flavour $w_least 1 1
    } -result {}
    test bins-$flavour-w-under "$flavour: w 1 nm under the least bin is refused" -body {
        fault $flavour [expr {$w_least - 0.001}] 1 1
    } -match glob -result "has w = [expr {$w_least - 0.001}] um per finger, outside the $w_least to $largest um that the kit's bins of $flavour cover at l = 1 um, the nearest allowed is $w_least um"
    test bins-$flavour-l-least "$flavour: l at the least bin is taken" -body {
        fault $flavour 1 $l_least 1
    } -result {}
    test bins-$flavour-l-under "$flavour: l 1 nm under the least bin is refused" -body {
        fault $flavour 1 [expr {$l_least - 0.001}] 1
    } -result "has l = [expr {$l_least - 0.001}] um, outside the $l_least to $largest um that the kit's bins of $flavour cover, the nearest allowed is $l_least um"
    test bins-$flavour-largest "$flavour: w and l at the largest bin are taken" -body {
        fault $flavour $largest $largest 1
    } -result {}
    test bins-$flavour-w-past "$flavour: w 1 nm past the largest bin is refused" -body {
        fault $flavour [expr {$largest + 0.001}] 1 1
    } -match glob -result "has w = [expr {$largest + 0.001}] um per finger, outside * the nearest allowed is $largest um"
    test bins-$flavour-l-past "$flavour: l 1 nm past the largest bin is refused" -body {
        fault $flavour 1 [expr {$largest + 0.001}] 1
    } -match glob -result "has l = [expr {$largest + 0.001}] um, outside * the nearest allowed is $largest um"
}

# ngspice 45 picks the bin by the total width, so 50 fingers of 2 um still simulate and 51 do not
test bins-total-width-at "a total width at the largest bin is taken" -body {
    fault nfet_01v8_lvt 2 1 50
} -result {}

test bins-total-width-past "a total width past the largest bin is refused with the finger count allowed" -body {
    fault nfet_01v8_lvt 2 1 51
} -result "has a total width of 102 um (51 fingers of 2 um), past the 100 um that the kit's bins of nfet_01v8_lvt cover at l = 1 um, the nearest allowed is 50 fingers"

# fingers
test bins-fingers-at "64 fingers, the most one row holds, are taken" -body {
    fault nfet_01v8 1 1 64
} -result {}

test bins-fingers-past "65 fingers are refused" -body {
    fault nfet_01v8 1 1 65
} -result "has fingers = 65, more than the 64 that one row of the floor plan holds, the nearest allowed is 64"

foreach {name value} {zero 0 octal 010 hexadecimal 0x10 fraction 1.5 negative -2} {
    test bins-fingers-$name "fingers = $value is refused" -body {
        fault nfet_01v8 1 1 $value
    } -result "has fingers = $value, which is not a positive integer"
}

# numbers that are not finite or not decimal
foreach {name key value} {
    w-nan w NaN w-inf w Inf w-minus-inf w -Inf l-nan l NaN l-hexadecimal l 0x1 w-two-points w 1.0.0 w-empty w {}
} {
    test bins-$name "$key = '$value' is refused" -body {
        set size [dict create model nfet_01v8_lvt w 1 l 1 fingers 1]
        dict set size $key $value
        scuvi::sizes::check_device $size
    } -match glob -result "has $key = $value, which is not a finite decimal number, and the kit's bins of nfet_01v8_lvt allow *"
}

test bins-negative "a negative width is refused" -body {
    fault nfet_01v8_lvt -1 1 1
} -result "has w = -1, which is not a positive number"

test bins-sizes-file-committed "the committed sizes lie inside the bins" -body {
    lsort [dict keys [scuvi::sizes::read [file join $root design vi_converter.sizes]]]
} -result {bias_lines bias_reference current_sense_n current_sense_p max_selector output_stage vi_cell_n vi_cell_p}

# bins at every process corner
test bins-processes-alike "the five process corners of each flavour share one set of bins" -body {
    set differ {}
    foreach flavour {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set lists [scuvi::bins::bins $flavour]
        foreach bins [lrange $lists 1 end] {
            if {[lsort $bins] ne [lsort [lindex $lists 0]]} {
                lappend differ $flavour
            }
        }
    }
    list [llength [scuvi::bins::bins nfet_01v8_lvt]] $differ
} -result {5 {}}

test bins-covered-per-corner "a size in a bin of one corner only is refused" -body {
    set lists {{{0.15 1 0.42 100}} {{0.15 1 0.42 100}} {{1 2 0.42 100}}}
    list [scuvi::bins::covered $lists 1 0.5] [scuvi::bins::covered $lists 1 1] \
        [scuvi::bins::range $lists l] [scuvi::bins::range $lists w {l 0.5}]
} -result {0 1 {1 1} {}}

# the kit's files
test bins-no-pdk-root "no PDK_ROOT is a fault" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {scuvi::bins::folder} message
    set ::env(PDK_ROOT) $saved
    set message
} -result {bins: PDK_ROOT is not set}

test bins-nokit "a kit that is not under PDK_ROOT is a fault" -body {
    scuvi::bins::folder nokit
} -returnCodes error -match glob -result {bins: no kit nokit under PDK_ROOT, */nokit/libs.ref/sky130_fd_pr/spice is missing}

test bins-file-missing "a missing model file fails with its path" -body {
    set folder [model_folder missing nfet_01v8_lvt]
    scuvi::sizes::read [file join $root design vi_converter.sizes] $folder
} -returnCodes error -match glob -result {bins: cannot read the model file */build/bins/missing/sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice}

foreach {name file message} {
    no-model bins_no_model.pm3.spice {bins: */sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice holds no .model card}
    no-bounds bins_no_bounds.pm3.spice {bins: */sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice holds 1 .model cards but 0 lines of lmin, lmax, wmin and wmax}
    empty bins_empty.pm3.spice {bins: */sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice has the empty bin '+ lmin = 1e-06 lmax = 5e-07 wmin = 4.2e-07 wmax = 1.0e-4'}
    garbled bins_garbled.pm3.spice {bins: */sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice has a bin bound 2.0.0e-06 that is not a number}
} {
    test bins-file-$name "the model file $file fails with its path" -body {
        set folder [model_folder $name nfet_01v8_lvt [file join $cases $file]]
        scuvi::bins::check nfet_01v8_lvt 1 1 1 $folder
    } -returnCodes error -match glob -result $message
}

# the commands, one change to M1 at a time
foreach {name file message} {
    w-tiny sizes_m1_w_tiny.sizes {vi_cell_n M1 has w = 0.01 um per finger, outside the 0.42 to 100 um that the kit's bins of nfet_01v8_lvt cover at l = 2 um, the nearest allowed is 0.42 um}
    l-short sizes_m1_l_short.sizes {vi_cell_n M1 has l = 0.1 um, outside the 0.15 to 100 um that the kit's bins of nfet_01v8_lvt cover, the nearest allowed is 0.15 um}
    l-huge sizes_m1_l_huge.sizes {vi_cell_n M1 has l = 1e9 um, outside the 0.15 to 100 um that the kit's bins of nfet_01v8_lvt cover, the nearest allowed is 100 um}
    w-nan sizes_m1_w_nan.sizes {vi_cell_n M1 has w = NaN, which is not a finite decimal number, and the kit's bins of nfet_01v8_lvt allow 0.42 to 100 um}
    w-inf sizes_m1_w_inf.sizes {vi_cell_n M1 has w = Inf, which is not a finite decimal number, and the kit's bins of nfet_01v8_lvt allow 0.42 to 100 um}
    fingers-huge sizes_m1_fingers_huge.sizes {vi_cell_n M1 has fingers = 100000, more than the 64 that one row of the floor plan holds, the nearest allowed is 64}
} {
    foreach command {netlist layout} {
        test bins-$command-$name "bin/scuvi $command refuses $file and writes nothing" -body {
            set out [file join $run ${command}_$name]
            lassign [scuvi $command --sizes [file join $cases $file] --out $out] status output
            list $status [string match "scuvi $command: sizes: *$file, $message" $output] \
                [file exists $out] $output
        } -match glob -result {1 1 0 *}
    }
}

# the sizing engine keeps to the same bounds
test bins-size-allowed "the sizing engine takes exactly what the reader takes" -body {
    list [scuvi::size::allowed nfet_01v8_lvt 0.42 0.15 1] [scuvi::size::allowed nfet_01v8_lvt 0.419 0.15 1] \
        [scuvi::size::allowed pfet_01v8_lvt 2 0.349 1] [scuvi::size::allowed nfet_01v8 1 1 64] \
        [scuvi::size::allowed nfet_01v8 1 1 65] [scuvi::size::allowed pfet_01v8 2 1 50] \
        [scuvi::size::allowed pfet_01v8 2 1 51]
} -result {1 0 0 1 0 1 0}

test bins-size-check-cell "a sized cell with a device past the bins is refused before it is written" -body {
    scuvi::size::check_cell vi_cell_n {M1 {model nfet_01v8_lvt w 1 l 2 fingers 3} M7 {model nfet_01v8 w 1 l 0.1 fingers 8}}
} -returnCodes error -result {size: vi_cell_n M7 has l = 0.1 um, outside the 0.15 to 100 um that the kit's bins of nfet_01v8 cover, the nearest allowed is 0.15 um}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require scuvi::options

test options-defaults "options not given keep their defaults" -body {
    scuvi::options::parse tool {-a 1 -b 2} {-b 3}
} -result {-a 1 -b 3}

test options-none "no options give the defaults" -body {
    scuvi::options::parse tool {-a 1} {}
} -result {-a 1}

test options-unknown "an unknown option fails" -body {
    scuvi::options::parse tool {-a 1} {-c 3}
} -returnCodes error -result {tool: unknown option -c}

test options-odd "an odd count fails and shows what was given" -body {
    scuvi::options::parse tool {-a 1} {-a}
} -returnCodes error -result {tool: options come in pairs: -a}

test options-odd-form "an odd count fails and shows the form" -body {
    scuvi::options::parse tool {-a 1} {-a 1 -b} "-a VALUE"
} -returnCodes error -result {tool: options come in pairs: -a VALUE}

test options-empty "an empty value fails, so that no command falls back to a folder it was not given" -body {
    scuvi::options::parse tool {-a 1 -b 2} {-a 3 -b {}}
} -returnCodes error -result {tool: -b has an empty value}

foreach {value taken} {1 1 12 1 0 0 -1 0 1.5 0 02 0 0x2 0 two 0} {
    test options-count-$value "a count of $value is [expr {$taken ? {taken} : {refused}}]" -body {
        list [catch {scuvi::options::count tool --processes $value} message] $message
    } -result [expr {$taken ? [list 0 $value] : [list 1 "tool: --processes $value is not a positive integer"]}]
}

cleanupTests

foreach file [glob -nocomplain -directory $dir *.tcl] {
    set name [file rootname [file tail $file]]
    if {$name eq "pkgIndex"} continue
    package ifneeded scuvi::$name 0.1 [list source $file]
}

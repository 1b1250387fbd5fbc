# Every Tcl file of the folder belongs to the package.
package ifneeded twindle 0.1 [list apply {{dir} {
    foreach file [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $file] ne "pkgIndex.tcl"} {
            source $file
        }
    }
    package provide twindle 0.1
}} $dir]

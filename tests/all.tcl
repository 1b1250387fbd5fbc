#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]

# Skips that do not count as failures, by test name, with the reason.
set allowedSkips {}

set passed 0
set failed 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set pipe [open |[list [info nameofexecutable] $file -verbose bpse 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe}]} {
        set status 1
    }
    puts -nonewline [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $output {}]

    # A file that stops early has no summary line, so its own test lines are counted.
    set summary [regexp -all -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {$summary eq ""} {
        puts "$name: did not run to its summary, counted as one more failure"
        incr passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $output]
        incr failed [expr {[regexp -all -line {^==== \S+ FAILED$} $output] + 1}]
        continue
    }
    lassign [lrange $summary end-3 end] total filePassed fileSkipped fileFailed
    incr passed $filePassed
    incr failed $fileFailed
    if {$status && $fileFailed == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }

    set listed 0
    foreach {all test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED:} $output] {
        if {[dict exists $allowedSkips $test]} {
            puts "$name: $test skipped, [dict get $allowedSkips $test]"
            incr listed
        }
    }
    if {$fileSkipped > $listed} {
        puts "$name: [expr {$fileSkipped - $listed}] unlisted skips counted as failures"
        incr failed [expr {$fileSkipped - $listed}]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char::accuracy

set cases [file join $root tests cases plots]
set scripts [file join $root doc plots]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-plots-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A missing gnuplot fails every drawing test, never skips it.
proc draw {script data output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    exec gnuplot -e "data='$data'; output='$output'" [file join $::scripts $script] 2>@1
}

# HISTOGRAM DATA
test bins-1.1 {every class counted in the same 5 % bins, empty bins as zero} -body {
    histogram_table [dict create {CLK-Q cell_rise} {1.2 3.9 -0.4} {CLK-Q rise_transition} {12.5 4.9}]
} -result {{low_pct {CLK-Q cell_rise} {CLK-Q rise_transition}} {-5 1 0} {0 2 1} {5 0 0} {10 0 1}}

test bins-1.2 {the same counts as the text histogram, in either order} -body {
    set values {1.2 3.9 -0.4 -5.0 7.5 -12.0}
    list [histogram_table [dict create a $values]] [histogram_table [dict create a [lreverse $values]]] [histogram $values]
} -result {{{low_pct a} {-15 1} {-10 0} {-5 2} {0 2} {5 1}} {{low_pct a} {-15 1} {-10 0} {-5 2} {0 2} {5 1}} {{   -15 to  -10 % | # 1} {    -5 to   +0 % | ## 2} {    +0 to   +5 % | ## 2} {    +5 to  +10 % | # 1}}}

test bins-2.1 {no classes fail} -body {
    histogram_table {}
} -returnCodes error -result {no classes to count}

# DRAWING
test draw-1.1 {the trend script draws an SVG with its generator named} -body {
    set output [file join $scratch trend.svg]
    draw trend.gp [file join $cases trend.dat] $output
    set lines [split [read_text $output] "\n"]
    list [string match {<\?xml*} [lindex $lines 0]] [string match "<!-- drawn by gnuplot with doc/plots/trend.gp from *trend.dat -->" [lindex $lines 1]] \
        [string match *<svg* [join $lines "\n"]]
} -result {1 1 1}

test draw-1.2 {the histogram script draws an SVG} -body {
    set output [file join $scratch kit_histogram.svg]
    draw kit_histogram.gp [file join $cases kit_histogram.dat] $output
    set text [read_text $output]
    list [string match *<svg* $text] [string match "*<!-- drawn by gnuplot with doc/plots/kit_histogram.gp from *kit_histogram.dat -->*" $text]
} -result {1 1}

test draw-2.1 {a missing trend data file fails and writes nothing} -body {
    set output [file join $scratch absent_trend.svg]
    list [catch {draw trend.gp [file join $cases absent.dat] $output} problem] [file exists $output] $problem
} -match glob -result {1 0 *trend.gp: no data in *absent.dat*}

test draw-2.2 {a missing histogram data file fails and writes nothing} -body {
    set output [file join $scratch absent_histogram.svg]
    list [catch {draw kit_histogram.gp [file join $cases absent.dat] $output} problem] [file exists $output] $problem
} -match glob -result {1 0 *kit_histogram.gp: no data in *absent.dat*}

test draw-2.3 {a script run without its paths fails} -body {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    list [catch {exec gnuplot [file join $scripts trend.gp] 2>@1} problem] $problem
} -match glob -result {1 *give data='FILE' and output='FILE.svg'*}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}

#!/usr/bin/env tclsh
# Jarcap CPU time table

package require cmdline

set options {
    {runs.arg "build/signoff/jarcap" "run folder of one signoff run"}
    {out.arg "" "markdown file to write; standard output when empty"}
}
array set opt [cmdline::getoptions argv $options "cpu_table.tcl ?-runs DIR? ?-out FILE?"]

# Time one run from its command file to the last write of its log
proc run_seconds {folder} {
    set command [file join $folder run.log.cmd]
    set log [file join $folder run.log]
    foreach path [list $command $log] {
        if {![file exists $path]} {
            error "cpu_table: $path is missing"
        }
    }
    return [expr {[file mtime $log] - [file mtime $command]}]
}

# Collect every run folder, of the rows and of the planted faults
set folders [lsort [concat \
    [glob -nocomplain -type d [file join $opt(runs) spec * *]] \
    [glob -nocomplain -type d [file join $opt(runs) faults * run spec * *]]]]
if {[llength $folders] == 0} {
    puts stderr "cpu_table: no run folders under $opt(runs)/spec"
    exit 1
}
array set seconds {}
foreach folder $folders {
    set bench [file tail [file dirname $folder]]
    set parts [file split $folder]
    set at [lsearch -exact $parts faults]
    if {$at >= 0} {
        set bench "fault [lindex $parts [expr {$at + 1}]]: $bench"
    }
    lappend seconds($bench) [run_seconds $folder]
}

# Write one row a bench and the total
set lines {}
lappend lines "| bench | runs | seconds each | total seconds |"
lappend lines "|---|---|---|---|"
set total 0
set count 0
foreach bench [lsort [array names seconds]] {
    set each [lsort -integer $seconds($bench)]
    set sum [tcl::mathop::+ {*}$each]
    set total [expr {$total + $sum}]
    incr count [llength $each]
    lappend lines "| $bench | [llength $each] | [lindex $each 0] to [lindex $each end] | $sum |"
}
lappend lines "| all | $count | | $total |"
lappend lines ""
lappend lines [format "Total: %.1f CPU-minutes in %d runs." [expr {$total / 60.0}] $count]

if {$opt(out) eq ""} {
    puts [join $lines \n]
} else {
    set channel [open $opt(out) w]
    puts $channel [join $lines \n]
    close $channel
    puts "cpu_table: wrote $opt(out), [format %.1f [expr {$total / 60.0}]] CPU-minutes in $count runs"
}

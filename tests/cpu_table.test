# CPU table tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Make a run folder whose log was last written a given time after its command
proc make_run {base bench run seconds} {
    set folder [file join $base spec $bench $run]
    file mkdir $folder
    foreach name {run.log.cmd run.log} {
        close [open [file join $folder $name] w]
    }
    set start 1700000000
    file mtime [file join $folder run.log.cmd] $start
    file mtime [file join $folder run.log] [expr {$start + $seconds}]
}

proc table {base} {
    global root
    exec tclsh [file join $root tools cpu_table.tcl] -runs $base
}

test cpu-sums {rows and total add the runs of each bench} -setup {
    set base [makeDirectory runs_sums]
    make_run $base settle tt 90
    make_run $base settle ss_cold 30
    make_run $base pm tt 12
} -body {
    set text [table $base]
    list [regexp {\| pm \| 1 \| 12 to 12 \| 12 \|} $text] \
        [regexp {\| settle \| 2 \| 30 to 90 \| 120 \|} $text] \
        [regexp {\| all \| 3 \| \| 132 \|} $text] \
        [regexp {Total: 2\.2 CPU-minutes in 3 runs} $text]
} -cleanup {
    removeDirectory runs_sums
} -result {1 1 1 1}

test cpu-missing-log {a run folder without its log fails} -setup {
    set base [makeDirectory runs_missing]
    make_run $base settle tt 90
    file delete [file join $base spec settle tt run.log]
} -body {
    table $base
} -cleanup {
    removeDirectory runs_missing
} -returnCodes error -match glob -result {*run.log is missing*}

test cpu-empty {a folder with no runs fails} -setup {
    set base [makeDirectory runs_empty]
} -body {
    table $base
} -cleanup {
    removeDirectory runs_empty
} -returnCodes error -match glob -result {*no run folders*}

cleanupTests

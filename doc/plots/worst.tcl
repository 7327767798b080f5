# Jarcap worst run of a row

# Print the run folder (tt_sample_4, for example) whose figure for ROW has the largest magnitude in a values.csv
set usage "usage: tclsh doc/plots/worst.tcl VALUES_CSV ROW"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 1
}
lassign $argv path row

if {![file isfile $path]} {
    puts stderr "worst.tcl: $path does not exist"
    exit 1
}
set channel [open $path]
set lines [split [string trim [read $channel]] \n]
close $channel

# Scan the rows of one name
set best ""
set best_where ""
set count 0
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[lindex $fields 0] ne $row} {
        continue
    }
    lassign $fields name where value
    if {![string is double -strict $value]} {
        puts stderr "worst.tcl: $path gives '$value' for $row at $where"
        exit 1
    }
    incr count
    if {$best eq "" || abs($value) > abs($best)} {
        set best $value
        set best_where $where
    }
}
if {$count == 0} {
    puts stderr "worst.tcl: $path has no row $row"
    exit 1
}

# Report on stderr and print the folder name
puts stderr "worst.tcl: worst $row of $count runs is $best at $best_where"
puts [string map {" " _} $best_where]

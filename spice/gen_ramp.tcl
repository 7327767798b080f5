#!/usr/bin/env tclsh
# Jarcap ramp current source writer

package require cmdline

set options {
    {file.arg "spice/jarcap_switches.spice" "switches netlist whose ramp source section is rewritten"}
}
array set opt [cmdline::getoptions argv $options "gen_ramp.tcl ?-file FILE?"]

set first_line "* Ramp current sources, typed out by spice/gen_ramp.tcl; edit the script, not this section"
set last_line "* End of the typed-out ramp current sources"

# Units of the bias diode a bit: C_i x 1 V / 78 ns with the line loads
set bit_units {7 131 6 66 5 33 4 17 3 9 2 5 1 3 0 2}
set diode_units 2
set unit "sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"

# Write the section, one instance a unit so that each unit draws its own mismatch
set section [list $first_line]
lappend section "* Bias diode, $diode_units units"
for {set index 1} {$index <= $diode_units} {incr index} {
    lappend section "Xbias_diode_$index vb vb VREFN VSS $unit"
}
foreach {bit units} $bit_units {
    lappend section "* Bit $bit, $units units"
    for {set index 1} {$index <= $units} {incr index} {
        lappend section "Xn${bit}_source_$index ramp$bit vb VREFN VSS $unit"
    }
}
lappend section $last_line

# Replace the old section in place
set channel [open $opt(file) r]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
set start [lsearch -exact $lines $first_line]
set end [lsearch -exact $lines $last_line]
if {$start < 0 || $end < $start} {
    puts stderr "gen_ramp.tcl: $opt(file) has no ramp source section"
    exit 1
}
set lines [lreplace $lines $start $end {*}$section]
set channel [open $opt(file) w]
puts $channel [join $lines "\n"]
close $channel
puts "gen_ramp.tcl: wrote [expr {[llength $section] - 2 - 9}] ramp units into $opt(file)"

# Array netlist tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set generated [file join [temporaryDirectory] jarcap_array.spice]

# Run the generator into a scratch file
proc generate {} {
    global root generated
    exec tclsh [file join $root spice gen_array.tcl] -out $generated
    set channel [open $generated]
    set text [read $channel]
    close $channel
    return $text
}

# Count units whose bottom plate is a given net
proc units_on {text top bottom} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> t b] && $t eq $top && $b eq $bottom} {
            incr count
        }
    }
    return $count
}

test array-binary {every bit has 2^i units on S} -body {
    set text [generate]
    set counts {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend counts [units_on $text S B$bit]
    }
    set counts
} -result {128 64 32 16 8 4 2 1}

test array-feedback {C_F equals the array with its terminating unit} -body {
    set text [generate]
    list [units_on $text S F] [units_on $text S BT]
} -result {256 1}

test array-units {every unit is a 2 x 2 um instance of its own, without m} -body {
    set text [generate]
    set names {}
    set bad 0
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend names [lindex $line 0]
            if {![string match "* w=2 l=2" $line] || [string match "* m=*" $line]} {
                incr bad
            }
        }
    }
    list [llength $names] [llength [lsort -unique $names]] $bad
} -result {612 612 0}

test array-committed {committed netlist equals the generator's output} -body {
    set text [generate]
    set channel [open [file join $root spice jarcap_array.spice]]
    set committed [read $channel]
    close $channel
    expr {$text eq $committed}
} -result 1

file delete $generated
cleanupTests

#!/usr/bin/env tclsh
# Jarcap logic bench

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    if {[info exists ::scratch] && $::scratch} {
        file delete -force $::work
    }
    exit 1
}

# Find the tools and the kit's cell models
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list \
    [file join $cells primitives.v] \
    [file join $cells sky130_fd_sc_hd.v] \
    [file join $root tb sky130_fd_sc_hd__clkdlybuf4s50_1.v] \
    [file join $root rtl jarcap_seq.sv] \
    [file join $root rtl jarcap_dac_model.sv]]
foreach source $sources {
    if {![file isfile $source]} {
        fail "$source not found"
    }
}

# Work in the run folder, or in a folder of its own under /tmp
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
    set scratch 0
} else {
    set work [file join /tmp jarcap_logic.[pid]]
    set scratch 1
}
file mkdir $work
puts "logic: [lindex [split [exec vvp -V 2>@1] \n] 0], working in $work"

# Run a command, and return its output
proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        puts $output
        lassign [dict get $options -errorcode] kind process status
        if {$kind eq "CHILDSTATUS"} {
            fail "$what failed with exit status $status"
        }
        fail "$what failed: [dict get $options -errorcode]"
    }
    return $output
}

# Compile and run one testbench, and check that it printed its figure once
proc bench {name figure} {
    global work sources root
    set image [file join $work $name.vvp]
    set testbench [file join $root tb $name.sv]
    if {![file isfile $testbench]} {
        fail "$testbench not found"
    }

    puts "logic: compiling $name"
    set output [run "iverilog of $name" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= \
        -DSKY130_FD_SC_HD__CLKDLYBUF4S50_1_V -o $image {*}$sources $testbench]
    if {$output ne ""} {
        puts $output
    }

    puts "logic: running $name"
    set output [run "vvp of $name" vvp -n $image]
    puts $output

    # Take the figure from exactly one line
    set lines [regexp -all -inline -line "^$figure = \[0-9\]+\$" $output]
    if {[llength $lines] != 1} {
        fail "$name printed [llength $lines] lines of $figure, one expected"
    }
}

set start [clock milliseconds]
bench jarcap_seq_tb failures
bench jarcap_seq_reset_tb unknown_outputs
if {$scratch} {
    file delete -force $work
}

puts "logic: done in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

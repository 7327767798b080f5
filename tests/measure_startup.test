# Start-up measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Check that a run printed its currents and the reason, but none of the named ratios
proc startup_no_ratio {result names} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]: [measure::why $result]"
    }
    if {[string first "no ratio" [dict get $result log]] < 0} {
        lappend problems "no 'no ratio' in the log"
    }
    if {![dict exists [dict get $result figures] i_on_ua]} {
        lappend problems "i_on_ua not printed"
    }
    foreach name $names {
        if {[dict exists [dict get $result figures] $name]} {
            lappend problems "$name printed: [dict get $result figures $name]"
        }
    }
    if {$problems eq {}} {
        return ok
    }
    return $problems
}

test measure-startup-1 {known currents after both ramps} -body {
    measure::expect [measure::run startup_ramps.spice] {
        i_on_ua 10 1e-4 i_1us_ua 9.9 1e-4 i_1ms_ua 10.2 1e-4
        iref_ratio_1us 0.99 1e-5 iref_ratio_1ms 1.02 1e-5
    }
} -result ok

test measure-startup-2 {ramp currents swapped} -body {
    set result [measure::run startup_ramps.spice {{after_1us=9.9u after_1ms=10.2u} {after_1us=10.2u after_1ms=9.9u}}]
    measure::expect $result {iref_ratio_1us 1.02 1e-5 iref_ratio_1ms 0.99 1e-5}
} -result ok

test measure-startup-3 {forced-on current below 2 uA prints no ratio} -body {
    set result [measure::run startup_ramps.spice {{ on=10u} { on=1.9u}}]
    startup_no_ratio $result {iref_ratio_1us iref_ratio_1ms}
} -result ok

test measure-startup-4 {current after the 1 us ramp below 2 uA prints no 1 us ratio} -body {
    set result [measure::run startup_ramps.spice {{after_1us=9.9u} {after_1us=1.9u}}]
    list [startup_no_ratio $result iref_ratio_1us] [measure::expect $result {iref_ratio_1ms 1.02 1e-5}]
} -result {ok ok}

test measure-startup-5 {current just above 2 uA gives its ratio} -body {
    set result [measure::run startup_ramps.spice {{after_1us=9.9u after_1ms=10.2u} {after_1us=2.1u after_1ms=2.1u}}]
    measure::expect $result {iref_ratio_1us 0.21 1e-5 iref_ratio_1ms 0.21 1e-5}
} -result ok

test measure-startup-6 {reversed current after the 1 ms ramp prints no 1 ms ratio} -body {
    set result [measure::run startup_ramps.spice {{after_1ms=10.2u} {after_1ms=-10.2u}}]
    list [startup_no_ratio $result iref_ratio_1ms] [measure::expect $result {iref_ratio_1us 0.99 1e-5}]
} -result {ok ok}

test measure-startup-7 {missing 1 ms run is refused} -body {
    set result [measure::run startup_ramps.spice {{^set startup_1ms = .*$} {}}]
    measure::refused $result "must each name the plot of a run" {iref_ratio_1us iref_ratio_1ms}
} -result ok

test measure-startup-8 {missing meter is refused} -body {
    set result [measure::run startup_ramps.spice {{^Vmeter } {Vammeter }}]
    measure::refused $result "no meter current" {iref_ratio_1us iref_ratio_1ms}
} -result ok

test measure-startup-9 {forced-on run shorter than its window is refused} -body {
    set result [measure::run startup_ramps.spice {{^tran 20n 20u} {tran 20n 19u}}]
    measure::refused $result "outside the run" {iref_ratio_1us iref_ratio_1ms}
} -result ok

test measure-startup-10 {plot name of no run is refused} -body {
    set result [measure::run startup_ramps.spice {{^set startup_on = .*$} {set startup_on = tran9}}]
    measure::refused $result "no plot tran9" {iref_ratio_1us iref_ratio_1ms}
} -result ok

test measure-startup-11 {known start-up node levels, highest last} -body {
    measure::expect [measure::run startup_ramps.spice] {
        su_on_mv 20 1e-3 su_1us_mv 30 1e-3 su_1ms_mv 40 1e-3 su_max_mv 40 1e-3
    }
} -result ok

test measure-startup-12 {highest start-up node level first} -body {
    set result [measure::run startup_ramps.spice {{^\.param su_on=.*$} {.param su_on=700m su_1us=30m su_1ms=5m}}]
    measure::expect $result {su_on_mv 700 1e-3 su_1ms_mv 5 1e-3 su_max_mv 700 1e-3}
} -result ok

test measure-startup-13 {highest start-up node level after the 1 us ramp} -body {
    set result [measure::run startup_ramps.spice {{^\.param su_on=.*$} {.param su_on=5m su_1us=90m su_1ms=60m}}]
    measure::expect $result {su_max_mv 90 1e-3}
} -result ok

test measure-startup-14 {missing start-up node is refused} -body {
    set result [measure::run startup_ramps.spice {{^Xbias 0 startup_node} {Xnode 0 startup_node}}]
    measure::refused $result "no start-up node voltage" {su_max_mv iref_ratio_1us iref_ratio_1ms}
} -result ok

cleanupTests

# Supply measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# The mean over whole periods is base + peak x 250 ns / 1 us, half of each edge included
proc expected_ua {base peak} {
    expr {($base + $peak * 0.25) * 1e6}
}

test measure-supply-1 {mean of a pulsed load over whole periods} -body {
    measure::expect [measure::run supply_pulses.spice] [list idd_ua [expected_ua 100e-6 400e-6] 0.5]
} -result ok

test measure-supply-2 {double pulse doubles only its own share} -body {
    set result [measure::run supply_pulses.spice {{peak=400u} {peak=800u}}]
    measure::expect $result [list idd_ua [expected_ua 100e-6 800e-6] 0.5]
} -result ok

test measure-supply-3 {current in the first period is left out} -body {
    set result [measure::run supply_pulses.spice {{first=2m} {first=0}}]
    measure::expect $result [list idd_ua [expected_ua 100e-6 400e-6] 0.5]
} -result ok

test measure-supply-4 {current drawn back into the supply reads negative} -body {
    set result [measure::run supply_pulses.spice {{base=100u peak=400u} {base=-100u peak=0}}]
    measure::expect $result {idd_ua -100 0.5}
} -result ok

test measure-supply-5 {run that ends before 5 us is refused} -body {
    set result [measure::run supply_pulses.spice {{^tran 5n 6u} {tran 5n 4.5u}}]
    measure::refused $result "ends before 5 us" {idd_ua}
} -result ok

test measure-supply-6 {missing current vector is refused} -body {
    set result [measure::run supply_pulses.spice {{^let supply_current = .*$} {}}]
    measure::refused $result "must be a vector of the current plot" {idd_ua}
} -result ok

cleanupTests

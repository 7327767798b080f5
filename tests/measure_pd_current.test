# Power-down current measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Each edge pulse carries peak x 3 ns, two edges a period
proc pd_expected_ua {base peak} {
    expr {($base + $peak * 3e-9 / 500e-9) * 1e6}
}

test measure-pd-current-1 {mean of the base and edge pulses over the window} -body {
    measure::expect [measure::run pd_current_pulses.spice] [list pd_current_ua [pd_expected_ua 0.2e-6 50e-6] 0.002]
} -result ok

test measure-pd-current-2 {double edge pulse doubles only its own share} -body {
    set result [measure::run pd_current_pulses.spice {{peak=50u} {peak=100u}}]
    measure::expect $result [list pd_current_ua [pd_expected_ua 0.2e-6 100e-6] 0.002]
} -result ok

test measure-pd-current-3 {currents before and after the window are left out} -body {
    set result [measure::run pd_current_pulses.spice {{first=20u late=20u} {first=0 late=0}}]
    measure::expect $result [list pd_current_ua [pd_expected_ua 0.2e-6 50e-6] 0.002]
} -result ok

test measure-pd-current-4 {current drawn back into the supply reads negative} -body {
    set result [measure::run pd_current_pulses.spice {{base=0.2u peak=50u} {base=-0.3u peak=0}}]
    measure::expect $result {pd_current_ua -0.3 0.002}
} -result ok

test measure-pd-current-5 {run that ends before 4 us is refused} -body {
    set result [measure::run pd_current_pulses.spice {{^tran 5n 4.5u} {tran 5n 3.9u}}]
    measure::refused $result "ends before 4 us" {pd_current_ua}
} -result ok

test measure-pd-current-6 {samples that start inside the window are refused} -body {
    set result [measure::run pd_current_pulses.spice {{^tran 5n 4.5u} {tran 5n 4.5u 2.5u}}]
    measure::refused $result "no samples over the whole window" {pd_current_ua}
} -result ok

test measure-pd-current-7 {samples that start after the window are refused} -body {
    set result [measure::run pd_current_pulses.spice {{^tran 5n 4.5u} {tran 5n 4.5u 4.2u}}]
    measure::refused $result "no samples over the whole window" {pd_current_ua}
} -result ok

test measure-pd-current-8 {missing current vector is refused} -body {
    set result [measure::run pd_current_pulses.spice {{^let pd_supply = .*$} {}}]
    measure::refused $result "must be a vector of the current plot" {pd_current_ua}
} -result ok

cleanupTests

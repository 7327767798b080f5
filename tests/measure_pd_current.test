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

test measure-pd-current-8 {missing current, CLK, PD or PH2 vector is refused} -body {
    set problems {}
    foreach name {pd_supply pd_clk pd_pd pd_ph2} {
        set result [measure::run pd_current_pulses.spice [list "^let $name = .*\$" {}]]
        lappend problems [measure::refused $result "must be vectors of the current plot" {pd_current_ua}]
    }
    return $problems
} -result {ok ok ok ok}

test measure-pd-current-9 {CLK that stops inside the window is refused} -body {
    set result [measure::run pd_current_pulses.spice {{clk_stop=10u} {clk_stop=2.7u}}]
    measure::refused $result "not running" {pd_current_ua}
} -result ok

test measure-pd-current-10 {PD low for 20 ns inside the window is refused} -body {
    set result [measure::run pd_current_pulses.spice {{pd_drop=10u} {pd_drop=3.3u}}]
    measure::refused $result "PD is low between" {pd_current_ua}
} -result ok

test measure-pd-current-11 {PH2 pulse inside the window is refused} -body {
    set result [measure::run pd_current_pulses.spice {{ph2_pulse=10u} {ph2_pulse=2.3u}}]
    measure::refused $result "PH2 is high between" {pd_current_ua}
} -result ok

cleanupTests

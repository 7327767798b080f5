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

test measure-supply-3 {current before the end of the first amplify is left out} -body {
    set result [measure::run supply_pulses.spice {{first=2m} {first=0}}]
    measure::expect $result [list idd_ua [expected_ua 100e-6 400e-6] 0.5]
} -result ok

test measure-supply-4 {current drawn back into the supply reads negative} -body {
    set result [measure::run supply_pulses.spice {{base=100u peak=400u} {base=-100u peak=0}}]
    measure::expect $result {idd_ua -100 0.5}
} -result ok

test measure-supply-5 {run that ends inside the last period is refused} -body {
    set result [measure::run supply_pulses.spice {{^tran 5n 5.1u} {tran 5n 4.9u}}]
    measure::refused $result "the run ends inside period 4" {idd_ua}
} -result ok

test measure-supply-6 {missing current vector is refused} -body {
    set result [measure::run supply_pulses.spice {{^let supply_current = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {idd_ua}
} -result ok

test measure-supply-7 {clock with no early pulses gives the same mean} -body {
    set result [measure::run supply_pulses.spice {{early=1} {early=0}}]
    measure::expect $result [list idd_ua [expected_ua 100e-6 400e-6] 0.5]
} -result ok

test measure-supply-8 {period with no PH2 pulse is refused} -body {
    set result [measure::run supply_pulses.spice {{ph2_third=1.8} {ph2_third=0}}]
    measure::refused $result "period 3 from 3.0005E-06 s holds no PH2 pulse" {idd_ua}
} -result ok

test measure-supply-9 {half-height PH2 in one period is no pulse} -body {
    set result [measure::run supply_pulses.spice {{ph2_third=1.8} {ph2_third=0.6}}]
    measure::refused $result "period 3 from 3.0005E-06 s holds no PH2 pulse" {idd_ua}
} -result ok

test measure-supply-10 {PH2 that never rises is refused} -body {
    set result [measure::run supply_pulses.spice {{^let supply_ph2 = .*$} {let supply_ph2 = v(ph2) * 0}}]
    measure::refused $result "PH2 never rises" {idd_ua}
} -result ok

test measure-supply-11 {missing PH2 vector is refused} -body {
    set result [measure::run supply_pulses.spice {{^let supply_ph2 = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {idd_ua}
} -result ok

test measure-supply-12 {missing period count is refused} -body {
    set result [measure::run supply_pulses.spice {{^set supply_periods = .*$} {}}]
    measure::refused $result "supply_periods is not set" {idd_ua}
} -result ok

test measure-supply-13 {two periods hold a pulse each, a third pulse after them is left out} -body {
    set result [measure::run supply_pulses.spice {{supply_periods = 4} {supply_periods = 2}
        {^Ipulse vdd 0 .*$} {Ipulse vdd 0 pwl(0 0 1.3u 0 1.301u 400u 1.55u 400u 1.551u 0 4.3u 0 4.301u 800u 4.55u 800u 4.551u 0)}}]
    measure::expect $result [list idd_ua [expr {(100e-6 + 400e-6 * 0.25 / 2) * 1e6}] 0.5]
} -result ok

cleanupTests

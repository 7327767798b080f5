# Settling measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Expect the 0.5 LSB crossing of a 1 V RC step at delay + tau ln(1/0.00195) after CLK falls
proc settle_expected {tau delay} {
    expr {($delay + 0.005e-9 + $tau * log(1 / 0.00195)) * 1e9}
}

test measure-settle-1 {50 ns RC step 20 ns after CLK falls} -body {
    measure::expect [measure::run settle_rc.spice] \
        [list t_settle_ns [settle_expected 50e-9 20e-9] 0.5 s_min_mv 131 0.01]
} -result ok

test measure-settle-2 {100 ns RC step at the CLK edge} -body {
    set result [measure::run settle_rc.spice {{^\.param tau=50n delay=20n} {.param tau=100n delay=0}}]
    measure::expect $result [list t_settle_ns [settle_expected 100e-9 0] 0.5]
} -result ok

test measure-settle-3 {falling step settles in the same time} -body {
    set result [measure::run settle_rc.spice {{vstart=0.3 vend=1.3} {vstart=1.3 vend=0.3}}]
    measure::expect $result [list t_settle_ns [settle_expected 50e-9 20e-9] 0.5]
} -result ok

test measure-settle-4 {OUT that never steps is refused} -body {
    set result [measure::run settle_rc.spice {{vend=1.3} {vend=0.3}}]
    measure::refused $result "does not leave the 0.5 LSB band" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-5 {CLK that never falls after its early pulses is refused} -body {
    set result [measure::run settle_rc.spice {{100n 1.8 101n 0\)} {100n 1.8 101n 1.8)}}]
    measure::refused $result "PH2 rises at 1.075E-07 s at no falling CLK edge" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-6 {final value after the end of the run is refused} -body {
    set result [measure::run settle_rc.spice {{settle_final = 1.499u} {settle_final = 2u}}]
    measure::refused $result "does not reach" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-7 {missing summing-node vector is refused} -body {
    set result [measure::run settle_rc.spice {{^let settle_s = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-8 {clock with no early pulses gives the same answers} -body {
    measure::expect [measure::run settle_rc.spice {{early=1} {early=0}}] \
        [list t_settle_ns [settle_expected 50e-9 20e-9] 0.5 s_min_mv 131 0.01]
} -result ok

test measure-settle-9 {PH2 that never rises is refused} -body {
    set result [measure::run settle_rc.spice {{ph2=1.8} {ph2=0}}]
    measure::refused $result "PH2 never rises" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-10 {half-height PH2 is no pulse} -body {
    set result [measure::run settle_rc.spice {{ph2=1.8} {ph2=0.6}}]
    measure::refused $result "PH2 never rises" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-11 {PH2 that falls before the final value is refused} -body {
    set result [measure::run settle_rc.spice {{ph2_end=2u} {ph2_end=1u}}]
    measure::refused $result "PH2 falls before 1.499E-06 s" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-12 {PH2 rising long after CLK falls is refused} -body {
    set result [measure::run settle_rc.spice {{pwl\(0 0 107n 0 108n} {pwl(0 0 307n 0 308n}}]
    measure::refused $result "PH2 rises at 3.075E-07 s at no falling CLK edge" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-13 {lowest of two summing-node dips, the later one lower} -body {
    set result [measure::run settle_rc.spice {{200n 0.131 201n 0.3\)} {200n 0.131 201n 0.3 600n 0.3 601n 0.09 602n 0.3)}}]
    measure::expect $result {s_min_mv 90 0.01}
} -result ok

test measure-settle-14 {lowest of two summing-node dips, the earlier one lower} -body {
    set result [measure::run settle_rc.spice {{200n 0.131 201n 0.3\)} {200n 0.09 201n 0.3 600n 0.3 601n 0.131 602n 0.3)}}]
    measure::expect $result {s_min_mv 90 0.01}
} -result ok

test measure-settle-15 {missing PH2 vector is refused} -body {
    set result [measure::run settle_rc.spice {{^let settle_ph2 = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {t_settle_ns s_min_mv}
} -result ok

cleanupTests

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

test measure-settle-5 {CLK that never falls is refused} -body {
    set result [measure::run settle_rc.spice {{100n 1.8 101n 0\)} {100n 1.8 101n 1.8)}}]
    measure::refused $result "CLK never falls" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-6 {final value after the end of the run is refused} -body {
    set result [measure::run settle_rc.spice {{settle_final = 1.499u} {settle_final = 2u}}]
    measure::refused $result "does not reach" {t_settle_ns s_min_mv}
} -result ok

test measure-settle-7 {missing summing-node vector is refused} -body {
    set result [measure::run settle_rc.spice {{^let settle_s = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {t_settle_ns s_min_mv}
} -result ok

cleanupTests

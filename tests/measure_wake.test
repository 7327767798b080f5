# Wake measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# A bias of final current I from 0.2 uA with time constant tau enters 2 % at tau ln((1 - 0.2 uA / I) / 0.02)
# The figure is the first sample after that, so up to one 1 ns step late.
proc wake_bias_expected {tau final} {
    expr {$tau * log((1 - 0.2e-6 / $final) / 0.02) * 1e9 + 0.5}
}

# PD falls at 3.8505 us, the first amplify after the wake count starts at 7.5005 us
proc wake_margin_expected {start bias} {
    expr {($start - 3.8505e-6) * 1e9 - $bias}
}

test measure-wake-1 {known error, bias settling, margin and power-down level} -body {
    set bias [wake_bias_expected 100e-9 50e-6]
    measure::expect [measure::run wake_signals.spice] [list \
        wake_err_lsb 0.3 0.01 wake_bias_ns $bias 1 \
        wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1 wake_pd_out_mv 1.3 0.01]
} -result ok

test measure-wake-2 {twice the bias time constant} -body {
    set result [measure::run wake_signals.spice {{tau=100n} {tau=200n}}]
    set bias [wake_bias_expected 200e-9 50e-6]
    measure::expect $result [list wake_bias_ns $bias 1 wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1]
} -result ok

test measure-wake-3 {errors of the first two amplifies after wake swapped} -body {
    set result [measure::run wake_signals.spice {{e1=0.3 e2=-0.7} {e1=-0.7 e2=0.3}}]
    measure::expect $result {wake_err_lsb -0.7 0.01}
} -result ok

test measure-wake-4 {amplify found from PH2 when it starts one cycle later} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1 ph2_wake2=wake2} {ph2_wake1=wake2 ph2_wake2=20u}}]
    set bias [wake_bias_expected 100e-9 50e-6]
    measure::expect $result [list wake_err_lsb -0.7 0.01 wake_margin_ns [wake_margin_expected 8.5005e-6 $bias] 1]
} -result ok

test measure-wake-5 {error taken against the given code} -body {
    set result [measure::run wake_signals.spice {{^set wake_code = 255} {set wake_code = 128}}]
    measure::expect $result {wake_err_lsb 127.3 0.01}
} -result ok

test measure-wake-6 {OUT below VCM in power-down reads negative} -body {
    set result [measure::run wake_signals.spice {{pd_hold=0.3015} {pd_hold=0.2990}}]
    measure::expect $result {wake_pd_out_mv -1.2 0.01}
} -result ok

test measure-wake-7 {5 % step away from the CLK edges restarts the settling} -body {
    set result [measure::run wake_signals.spice {{extra=0 textra=6.9u} {extra=2.5u textra=6.3u}}]
    set bias [expr {(6.3e-6 - 3.8505e-6) * 1e9 + 0.5}]
    measure::expect $result [list wake_bias_ns $bias 1 wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1]
} -result ok

test measure-wake-8 {edge spikes left out give the same settling without them} -body {
    set result [measure::run wake_signals.spice {{spike=200u} {spike=0}}]
    measure::expect $result [list wake_bias_ns [wake_bias_expected 100e-9 50e-6] 1]
} -result ok

test measure-wake-9 {amplify after three rising edges is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1} {ph2_wake1=6.5u}}]
    measure::refused $result "after 3 rising CLK edges" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-10 {PH2 rising at no CLK fall is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1} {ph2_wake1=7.2u}}]
    measure::refused $result "at no falling CLK edge" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-11 {no amplify after PD falls is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1 ph2_wake2=wake2} {ph2_wake1=20u ph2_wake2=21u}}]
    measure::refused $result "PH2 never rises after PD falls" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-12 {PH2 high after PD falls is refused} -body {
    set result [measure::run wake_signals.spice {{1.755u 1.8 1.756u 0} {1.755u 1.8 3.9u 1.8 3.901u 0}}]
    measure::refused $result "PH2 is high between PD falling" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-13 {PD that never falls is refused} -body {
    set result [measure::run wake_signals.spice {{1.751u 1.8 3.85u 1.8 3.851u 0\)} {1.751u 1.8)}}]
    measure::refused $result "PD never falls" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-14 {PD that never rises is refused} -body {
    set result [measure::run wake_signals.spice {{^Vpd pd 0 .*$} {Vpd pd 0 0}}]
    measure::refused $result "PD never rises" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-15 {run that ends inside the first amplify after wake is refused} -body {
    set result [measure::run wake_signals.spice {{^tran 1n 9.1u} {tran 1n 7.9u}}]
    measure::refused $result "ends inside the first amplify" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-16 {supply current of the wrong sign is refused} -body {
    set result [measure::run wake_signals.spice {{^let wake_supply = .*$} {let wake_supply = -i(vdd)}}]
    measure::refused $result "no current drawn" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-17 {missing PH2 vector is refused} -body {
    set result [measure::run wake_signals.spice {{^let wake_ph2 = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

test measure-wake-18 {missing code is refused} -body {
    set result [measure::run wake_signals.spice {{^set wake_code = .*$} {}}]
    measure::refused $result "wake_code is not set" {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}
} -result ok

cleanupTests

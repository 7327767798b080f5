# Wake measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# A bias of final current I from 0.2 uA with time constant tau enters 2 % at tau ln((1 - 0.2 uA / I) / 0.02)
# The figure is the first sample after that, so up to one 1 ns step late.
proc wake_bias_expected {tau final} {
    expr {$tau * log((1 - 0.2e-6 / $final) / 0.02) * 1e9 + 0.5}
}

# PD falls at 3.8505 us in the first case and at 10.8505 us in the second
proc wake_margin_expected {start bias {pd_fall 3.8505e-6}} {
    expr {($start - $pd_fall) * 1e9 - $bias}
}

set figures {wake_err_lsb wake_bias_ns wake_margin_ns wake_pd_out_mv}

test measure-wake-1 {worst error, margin and power-down level first, worst bias last} -body {
    set bias [wake_bias_expected 100e-9 50e-6]
    measure::expect [measure::run wake_signals.spice] [list \
        wake_err_lsb 0.3 0.01 wake_bias_ns [wake_bias_expected 200e-9 50e-6] 1 \
        wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1 wake_pd_out_mv 1.3 0.01]
} -result ok

test measure-wake-2 {time constants swapped put the worst bias and margin first} -body {
    set result [measure::run wake_signals.spice {{tau=100n tau2=200n} {tau=200n tau2=100n}}]
    set bias [wake_bias_expected 200e-9 50e-6]
    measure::expect $result [list wake_bias_ns $bias 1 wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1]
} -result ok

test measure-wake-3 {5 % step late in the second case puts the worst margin last} -body {
    set result [measure::run wake_signals.spice {{extra2=0 textra2=14.5u} {extra2=2.5u textra2=14.3u}}]
    set bias [expr {(14.3e-6 - 10.8505e-6) * 1e9 + 0.5}]
    measure::expect $result [list wake_bias_ns $bias 1 \
        wake_margin_ns [wake_margin_expected 15.5005e-6 $bias 10.8505e-6] 1]
} -result ok

test measure-wake-4 {errors of the first two amplifies after wake swapped} -body {
    set result [measure::run wake_signals.spice {{e1=0.3 e2=-0.7} {e1=-0.7 e2=0.3}}]
    measure::expect $result {wake_err_lsb -0.7 0.01}
} -result ok

test measure-wake-5 {worst error last and negative} -body {
    set result [measure::run wake_signals.spice {{e3=-0.2} {e3=-0.45}}]
    measure::expect $result {wake_err_lsb -0.45 0.01}
} -result ok

test measure-wake-6 {amplify found from PH2 when it starts one cycle later} -body {
    set edits {{ph2_wake1=wake1 ph2_wake2=wake2} {ph2_wake1=wake2 ph2_wake2=9.0u} {tau2=200n} {tau2=50n}}
    set result [measure::run wake_signals.spice $edits]
    set bias [wake_bias_expected 100e-9 50e-6]
    measure::expect $result [list wake_err_lsb -0.7 0.01 wake_margin_ns [wake_margin_expected 8.5005e-6 $bias] 1]
} -result ok

test measure-wake-7 {error taken against the given code} -body {
    set result [measure::run wake_signals.spice {{^set wake_code = 255} {set wake_code = 128}}]
    measure::expect $result {wake_err_lsb 127.3 0.01}
} -result ok

test measure-wake-8 {OUT below VCM in power-down reads negative, first and last} -body {
    set first [measure::run wake_signals.spice {{pd_hold=0.3015} {pd_hold=0.2990}}]
    set last [measure::run wake_signals.spice {{pd_hold2=0.2995} {pd_hold2=0.2985}}]
    list [measure::expect $first {wake_pd_out_mv -1.2 0.01}] [measure::expect $last {wake_pd_out_mv -1.7 0.01}]
} -result {ok ok}

test measure-wake-9 {5 % step away from the CLK edges restarts the settling} -body {
    set result [measure::run wake_signals.spice {{extra=0 textra=6.9u} {extra=2.5u textra=6.3u}}]
    set bias [expr {(6.3e-6 - 3.8505e-6) * 1e9 + 0.5}]
    measure::expect $result [list wake_bias_ns $bias 1 wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1]
} -result ok

test measure-wake-10 {edge spikes, the RST_N release after settling among them, are left out} -body {
    set result [measure::run wake_signals.spice {{spike=200u} {spike=0}}]
    measure::expect $result [list wake_bias_ns [wake_bias_expected 200e-9 50e-6] 1]
} -result ok

test measure-wake-11 {amplify after three rising edges is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1} {ph2_wake1=6.5u}}]
    measure::refused $result "after 3 rising CLK edges" $figures
} -result ok

test measure-wake-12 {RST_N released after PD with three rising edges left is refused} -body {
    set result [measure::run wake_signals.spice {{rst2=11.75u} {rst2=12.05u}}]
    measure::refused $result "after 3 rising CLK edges" $figures
} -result ok

test measure-wake-13 {PH2 rising at no CLK fall is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake1=wake1} {ph2_wake1=7.2u}}]
    measure::refused $result "at no falling CLK edge" $figures
} -result ok

test measure-wake-14 {no amplify after the first PD falls is refused} -body {
    set edits {{^\+ \{ph2_wake1\+10n\}.*$} {+ 9.0u 0} {^\+ \{ph2_wake2\+10n\}.*$} {+ 9.001u 0}
        {^\+ 9.51u 0 .*$} {+ 9.51u 0}}
    set result [measure::run wake_signals.spice $edits]
    measure::refused $result "PH2 never rises after PD falls at 3.8505" $figures
} -result ok

test measure-wake-15 {no amplify after the second PD falls is refused} -body {
    set result [measure::run wake_signals.spice {{ph2_wake3=wake3} {ph2_wake3=30u}}]
    measure::refused $result "PH2 never rises after PD falls at 1.08505" $figures
} -result ok

test measure-wake-16 {PH2 high after PD falls is refused} -body {
    set result [measure::run wake_signals.spice {{1.755u 1.8 1.756u 0} {1.755u 1.8 3.9u 1.8 3.901u 0}}]
    measure::refused $result "PH2 is high between PD falling" $figures
} -result ok

test measure-wake-17 {PD rising in reset is refused, first and last} -body {
    set first [measure::run wake_signals.spice {{1.75u 0 1.751u 1.8} {1.25u 0 1.251u 1.8}}]
    set last [measure::run wake_signals.spice {{pd2_rise=9.7505u} {pd2_rise=9.2505u}}]
    list [measure::refused $first "outside amplify" $figures] [measure::refused $last "outside amplify" $figures]
} -result {ok ok}

test measure-wake-18 {PD rising again inside the judged amplify is refused} -body {
    set result [measure::run wake_signals.spice {{pd2_rise=9.7505u} {pd2_rise=7.7505u}}]
    measure::refused $result "PD rises again" $figures
} -result ok

test measure-wake-19 {RST_N low when PH2 rises is refused} -body {
    set result [measure::run wake_signals.spice {{rst2=11.75u} {rst2=15.6u}}]
    measure::refused $result "RST_N is low when PH2 rises" $figures
} -result ok

test measure-wake-20 {PD that never falls is refused} -body {
    set result [measure::run wake_signals.spice {{10.85u 1.8 10.851u 0\)} {10.85u 1.8)}}]
    measure::refused $result "PD never falls" $figures
} -result ok

test measure-wake-21 {PD that never rises is refused} -body {
    set result [measure::run wake_signals.spice {{^Vpd pd 0 .*$} {Vpd pd 0 0} {^\+ \{pd2_rise-0.5n\} 0 .*$} {}}]
    measure::refused $result "PD never rises" $figures
} -result ok

test measure-wake-26 {PD high from the start is a case of its own} -body {
    set result [measure::run wake_signals.spice {{^Vpd pd 0 pwl\(0 0 1.75u 0 1.751u 1.8} {Vpd pd 0 pwl(0 1.8}}]
    set bias [wake_bias_expected 100e-9 50e-6]
    measure::expect $result [list wake_err_lsb 0.3 0.01 wake_bias_ns [wake_bias_expected 200e-9 50e-6] 1 \
        wake_margin_ns [wake_margin_expected 7.5005e-6 $bias] 1 wake_pd_out_mv 1.3 0.01]
} -result ok

test measure-wake-27 {PD high from the start and never rising is refused} -body {
    set edits {{^Vpd pd 0 pwl\(0 0 1.75u 0 1.751u 1.8} {Vpd pd 0 pwl(0 1.8} {^\+ \{pd2_rise-0.5n\} 0 .*$} {+ 10.85u 0)}}
    set result [measure::run wake_signals.spice $edits]
    measure::refused $result "PD never rises" $figures
} -result ok

test measure-wake-22 {run that ends inside the first amplify after wake is refused} -body {
    set result [measure::run wake_signals.spice {{^tran 1n 16.1u} {tran 1n 15.9u}}]
    measure::refused $result "ends inside the first amplify" $figures
} -result ok

test measure-wake-23 {supply current of the wrong sign is refused} -body {
    set result [measure::run wake_signals.spice {{^let wake_supply = .*$} {let wake_supply = -i(vdd)}}]
    measure::refused $result "no current drawn" $figures
} -result ok

test measure-wake-24 {missing PH2 or RST_N vector is refused} -body {
    set ph2 [measure::run wake_signals.spice {{^let wake_ph2 = .*$} {}}]
    set rst [measure::run wake_signals.spice {{^let wake_rst = .*$} {}}]
    list [measure::refused $ph2 "must be vectors of the current plot" $figures] \
        [measure::refused $rst "must be vectors of the current plot" $figures]
} -result {ok ok}

test measure-wake-25 {missing code is refused} -body {
    set result [measure::run wake_signals.spice {{^set wake_code = .*$} {}}]
    measure::refused $result "wake_code is not set" $figures
} -result ok

cleanupTests

# Phase margin measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Solve |k / ((1 + jf/f1)(1 + jf/f2))| = 1 for f, and give the margin there in degrees
proc two_pole_margin {k f1 f2} {
    set a [expr {$f1 * $f1}]
    set b [expr {$f2 * $f2}]
    set p [expr {1 / $a + 1 / $b}]
    set x [expr {(-$p + sqrt($p * $p - 4 * (1 - $k * $k) / ($a * $b))) * $a * $b / 2}]
    set f [expr {sqrt($x)}]
    set pi [expr {acos(-1)}]
    return [expr {180 - (atan($f / $f1) + atan($f / $f2)) * 180 / $pi}]
}

# Read the reset loop gain at 1 kHz from its echo line
proc reset_gain_db {result} {
    if {![regexp {loop gain at 1 kHz: reset (\S+) dB} [dict get $result log] -> gain]} {
        return "no loop gain line"
    }
    return $gain
}

set margin20 [two_pole_margin 1000 10e3 20e6]
set margin10 [two_pole_margin 1000 10e3 10e6]
set margin40 [two_pole_margin 1000 10e3 40e6]
set gain_1k [expr {60 - 10 * log10(1 + (1e3 / 10e3) ** 2)}]
puts "    hand margins: [format %.3f $margin10], [format %.3f $margin20], [format %.3f $margin40] deg"

test measure-pm-1 {two-pole loops, the low amplify loop the worst} -body {
    measure::expect [measure::run pm_two_pole.spice] [list \
        pm_reset_deg $margin20 0.2 pm_amplify_low_deg $margin10 0.2 \
        pm_amplify_high_deg $margin40 0.2 pm_amplify_deg $margin10 0.2]
} -result ok

test measure-pm-2 {two-pole loops, the high amplify loop the worst} -body {
    set result [measure::run pm_two_pole.spice {{f2_low=10meg} {f2_low=40meg} {f2_high=40meg} {f2_high=10meg}}]
    measure::expect $result [list \
        pm_reset_deg $margin20 0.2 pm_amplify_low_deg $margin40 0.2 \
        pm_amplify_high_deg $margin10 0.2 pm_amplify_deg $margin10 0.2]
} -result ok

test measure-pm-3 {loop gain of the reset loop at 1 kHz} -body {
    set gain [reset_gain_db [measure::run pm_two_pole.spice]]
    expr {abs($gain - $gain_1k) < 0.01 ? "ok" : "reset gain $gain dB, want $gain_1k"}
} -result ok

test measure-pm-4 {loop with positive feedback is refused} -body {
    set result [measure::run pm_two_pole.spice {{k_high=1000} {k_high=-1000}}]
    measure::refused $result "positive feedback" {pm_reset_deg pm_amplify_deg}
} -result ok

test measure-pm-5 {loop that never reaches unity gain is refused} -body {
    set result [measure::run pm_two_pole.spice {{k_reset=1000} {k_reset=0.5}}]
    measure::refused $result "never falls through 1" {pm_reset_deg pm_amplify_deg}
} -result ok

test measure-pm-6 {loop without its current probe is refused} -body {
    set result [measure::run pm_two_pole.spice {{^Xlow_i .*$} {}}]
    measure::refused $result "lacks its Tian probes" {pm_reset_deg pm_amplify_deg}
} -result ok

cleanupTests

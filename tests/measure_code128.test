# Code-128 measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Set the deck's parameters
proc levels {vcm vos err} {
    list {^\.param vcm=0.3 vos=0 err=0} ".param vcm=$vcm vos=$vos err=$err"
}

test measure-code128-1 {positive offset and negative error} -body {
    measure::expect [measure::run code128_levels.spice [levels 0.3 4.5 -1.25]] \
        {vos_mv 4.5 0.001 err_mv -1.25 0.001}
} -result ok

test measure-code128-2 {negative offset and positive error} -body {
    measure::expect [measure::run code128_levels.spice [levels 0.3 -6 2.5]] \
        {vos_mv -6 0.001 err_mv 2.5 0.001}
} -result ok

test measure-code128-3 {offset is taken against VCM as it is, not as 0.3 V} -body {
    measure::expect [measure::run code128_levels.spice [levels 0.31 2 0]] \
        {vos_mv 2 0.001 err_mv 0 0.001}
} -result ok

test measure-code128-4 {error is taken against 0.8 V whatever VCM is} -body {
    measure::expect [measure::run code128_levels.spice [levels 0.29 0 3]] \
        {vos_mv 0 0.001 err_mv 3 0.001}
} -result ok

test measure-code128-5 {run that stops before the end of amplify is refused} -body {
    set result [measure::run code128_levels.spice {{^tran 1n 1.1u} {tran 1n 0.9u}}]
    measure::refused $result "does not reach the end of amplify" {vos_mv err_mv}
} -result ok

test measure-code128-6 {missing VCM vector is refused} -body {
    set result [measure::run code128_levels.spice {{^let code128_vcm = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {vos_mv err_mv}
} -result ok

cleanupTests

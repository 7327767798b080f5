# Function measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

set lsb_mv [expr {1000.0 / 256}]

# Set the error of each named code in mV, leaving the others at 0
proc code_errors {errors} {
    set edits {}
    foreach {code error} $errors {
        lappend edits "(\\.param.*)\\me$code=0" "\\1e$code=$error"
    }
    return $edits
}

test measure-function-1 {known errors at every code} -body {
    set edits [code_errors {0 0.5 1 -1 15 1.5 51 -0.5 85 2 127 -1.2 128 0.75 255 -2.5}]
    measure::expect [measure::run function_steps.spice $edits] [list \
        err_max_lsb [expr {2.5 / $lsb_mv}] 0.001 err_255_mv -2.5 0.001 \
        dnl_mid_lsb [expr {1.95 / $lsb_mv}] 0.001]
} -result ok

test measure-function-2 {ideal levels give no error} -body {
    measure::expect [measure::run function_steps.spice] \
        {err_max_lsb 0 0.001 err_255_mv 0 0.001 dnl_mid_lsb 0 0.001}
} -result ok

test measure-function-3 {worst error first and negative} -body {
    set result [measure::run function_steps.spice [code_errors {0 -3 255 2}]]
    measure::expect $result [list err_max_lsb [expr {3 / $lsb_mv}] 0.001 err_255_mv 2 0.001]
} -result ok

test measure-function-4 {worst error last and negative} -body {
    set result [measure::run function_steps.spice [code_errors {0 2 255 -3}]]
    measure::expect $result [list err_max_lsb [expr {3 / $lsb_mv}] 0.001 err_255_mv -3 0.001]
} -result ok

test measure-function-5 {worst error first and positive} -body {
    set result [measure::run function_steps.spice [code_errors {0 3 255 -2}]]
    measure::expect $result [list err_max_lsb [expr {3 / $lsb_mv}] 0.001 err_255_mv -2 0.001]
} -result ok

test measure-function-6 {worst error last and positive} -body {
    set result [measure::run function_steps.spice [code_errors {0 -2 255 3}]]
    measure::expect $result [list err_max_lsb [expr {3 / $lsb_mv}] 0.001 err_255_mv 3 0.001]
} -result ok

test measure-function-7 {negative step between codes 127 and 128} -body {
    set result [measure::run function_steps.spice [code_errors {127 1 128 -1}]]
    measure::expect $result [list dnl_mid_lsb [expr {-2 / $lsb_mv}] 0.001]
} -result ok

test measure-function-8 {run that stops before the last sample is refused} -body {
    set result [measure::run function_steps.spice {{^tran 1n 8.02u} {tran 1n 7.9u}}]
    measure::refused $result "the run ends inside amplify window 7" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-9 {run that stops between two windows is refused} -body {
    set result [measure::run function_steps.spice {{^tran 1n 8.02u} {tran 1n 7.2u}}]
    measure::refused $result "the run ends before amplify window 7" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-10 {clock with no early pulses gives the same answers} -body {
    set edits [concat {early=1 early=0} [code_errors {1 -1 85 2 255 -2.5}]]
    measure::expect [measure::run function_steps.spice $edits] \
        [list err_max_lsb [expr {2.5 / $lsb_mv}] 0.001 err_255_mv -2.5 0.001 dnl_mid_lsb 0 0.001]
} -result ok

test measure-function-11 {window with no PH2 pulse is refused} -body {
    set result [measure::run function_steps.spice {{p4=1.8} {p4=0}}]
    measure::refused $result "amplify window 4 from 4.5005E-06 s holds no PH2 pulse" \
        {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-12 {half-height PH2 in the last window is no pulse} -body {
    set result [measure::run function_steps.spice {{p7=1.8} {p7=0.6}}]
    measure::refused $result "amplify window 7 from 7.5005E-06 s holds no PH2 pulse" \
        {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-13 {no PH2 pulse at all is refused} -body {
    set result [measure::run function_steps.spice {{^let function_ph2 = .*$} {let function_ph2 = v(ph2) * 0}}]
    measure::refused $result "PH2 never rises" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-14 {PH2 that falls before the sample is refused} -body {
    set result [measure::run function_steps.spice {{ph2_end=1001n$} {ph2_end=990n}}]
    measure::refused $result "PH2 is low at the sample of amplify window 0" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

test measure-function-15 {missing OUT vector is refused} -body {
    set result [measure::run function_steps.spice {{^let function_out = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

cleanupTests

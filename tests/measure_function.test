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
    set edits [code_errors {0 0.5 1 -1 64 1.5 127 -0.5 128 0.75 192 2 254 -1.2 255 -2.5}]
    measure::expect [measure::run function_steps.spice $edits] [list \
        err_max_lsb [expr {2.5 / $lsb_mv}] 0.001 err_255_mv -2.5 0.001 \
        dnl_mid_lsb [expr {1.25 / $lsb_mv}] 0.001]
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
    set result [measure::run function_steps.spice {{^tran 1n 8u} {tran 1n 7.5u}}]
    measure::refused $result "no OUT sample" {err_max_lsb err_255_mv dnl_mid_lsb}
} -result ok

cleanupTests

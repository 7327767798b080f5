# Array measurement tests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

test array-measure-ideal {an ideal array gives no DNL, no gain error and unit ratios} -body {
    measure::expect [measure::run array_ideal.spice] \
        {dnl_lsb 0 1e-9 gain_error_pct 0 1e-9 ratio_b7 1 1e-6 ratio_b0 1 1e-6 ratio_bt 1 1e-6}
} -result ok

# Bit 7 of 129 units: LSB = 256/255 units, step 127 to 128 = 2 units, DNL = 2 * 255/256 - 1;
# its share of the 257 units with BT is 256/257 of a unit each
test array-measure-bit7 {bit 7 one unit large gives 254/256 LSB at 127 to 128} -body {
    measure::expect [measure::run array_bit7_large.spice] [list dnl_lsb [expr {254.0 / 256}] 1e-5 dnl_code 128 0 \
        dnl_signed [expr {254.0 / 256}] 1e-5 ratio_b7 [expr {129.0 * 256 / (128 * 257)}] 1e-5]
} -result ok

test array-measure-gain {C_F 0.39 % large gives a gain error of 0.39 %} -body {
    measure::expect [measure::run array_feedback_large.spice] {gain_error_pct 0.39 1e-5 dnl_lsb 0 1e-9}
} -result ok

# Bit 3 of 9 units and bit 7 of 127: LSB = 1 unit, +1 at 7 to 8, then -2 at 127 to 128
test array-measure-negative-last {a negative worst after a smaller positive step is picked by magnitude} -body {
    measure::expect [measure::run array_negative_last.spice] {dnl_lsb 2 1e-5 dnl_code 128 0 dnl_signed -2 1e-5}
} -result ok

# Bits 7 to 0 of 105 52 26 13 6.5 2.5 2 1 units: LSB = 208/255, -0.5 units at 3 to 4, +2 units at 127 to 128
test array-measure-negative-first {a negative worst before a smaller positive step is picked by magnitude} -body {
    measure::expect [measure::run array_negative_first.spice] [list dnl_lsb [expr {0.5 * 255 / 208 + 1}] 1e-5 \
        dnl_code 4 0 dnl_signed [expr {-0.5 * 255 / 208 - 1}] 1e-5]
} -result ok

test array-measure-open-bit {a bit with no charge gives no figure and a failing exit} -body {
    measure::refused [measure::run array_bit3_open.spice] "a charge is missing" {dnl_lsb gain_error_pct}
} -result ok

test array-measure-absent-charge {a charge never set gives no figure and a failing exit} -body {
    measure::refused [measure::run array_charge_absent.spice] "a charge is missing" {dnl_lsb gain_error_pct}
} -result ok

cleanupTests

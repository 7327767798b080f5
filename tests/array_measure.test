# Array measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Run one case deck and return its exit status and the figures it printed
proc run_case {name} {
    global root
    set deck [file join $root tests cases array_$name.spice]
    if {![file exists $deck]} {
        error "missing case deck $deck"
    }
    puts "array_measure: running $name"
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

# Check a printed figure against its known answer
proc near {figures key expected tolerance} {
    if {![dict exists $figures $key]} {
        return "$key not printed"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$key = $value, expected $expected"
    }
    return ok
}

test array-measure-ideal {an ideal array gives no DNL, no gain error and unit ratios} -body {
    lassign [run_case ideal] status figures
    list $status [near $figures dnl_lsb 0 1e-9] [near $figures gain_error_pct 0 1e-9] \
        [near $figures ratio_b7 1 1e-6] [near $figures ratio_b0 1 1e-6] [near $figures ratio_bt 1 1e-6]
} -result {0 ok ok ok ok ok}

# Bit 7 of 129 units: LSB = 256/255 units, step 127 to 128 = 2 units, DNL = 2 * 255/256 - 1;
# its share of the 257 units with BT is 256/257 of a unit each
test array-measure-bit7 {bit 7 one unit large gives 254/256 LSB at 127 to 128} -body {
    lassign [run_case bit7_large] status figures
    list $status [near $figures dnl_lsb [expr {254.0 / 256}] 1e-5] [near $figures dnl_code 128 0] \
        [near $figures dnl_signed [expr {254.0 / 256}] 1e-5] [near $figures ratio_b7 [expr {129.0 * 256 / (128 * 257)}] 1e-5]
} -result {0 ok ok ok ok}

test array-measure-gain {C_F 0.39 % large gives a gain error of 0.39 %} -body {
    lassign [run_case feedback_large] status figures
    list $status [near $figures gain_error_pct 0.39 1e-5] [near $figures dnl_lsb 0 1e-9]
} -result {0 ok ok}

# Bit 3 of 9 units and bit 7 of 127: LSB = 1 unit, +1 at 7 to 8, then -2 at 127 to 128
test array-measure-negative-last {a negative worst after a smaller positive step is picked by magnitude} -body {
    lassign [run_case negative_last] status figures
    list $status [near $figures dnl_lsb 2 1e-5] [near $figures dnl_code 128 0] [near $figures dnl_signed -2 1e-5]
} -result {0 ok ok ok}

# Bits 7 to 0 of 105 52 26 13 6.5 2.5 2 1 units: LSB = 208/255, -0.5 units at 3 to 4, +2 units at 127 to 128
test array-measure-negative-first {a negative worst before a smaller positive step is picked by magnitude} -body {
    lassign [run_case negative_first] status figures
    list $status [near $figures dnl_lsb [expr {0.5 * 255 / 208 + 1}] 1e-5] [near $figures dnl_code 4 0] \
        [near $figures dnl_signed [expr {-0.5 * 255 / 208 - 1}] 1e-5]
} -result {0 ok ok ok}

test array-measure-open-bit {a bit with no charge gives no figure and a failing exit} -body {
    lassign [run_case bit3_open] status figures
    list [expr {$status != 0}] [dict exists $figures dnl_lsb] [dict exists $figures gain_error_pct]
} -result {1 0 0}

test array-measure-absent-charge {a charge never set gives no figure and a failing exit} -body {
    lassign [run_case charge_absent] status figures
    list [expr {$status != 0}] [dict exists $figures dnl_lsb] [dict exists $figures gain_error_pct]
} -result {1 0 0}

cleanupTests

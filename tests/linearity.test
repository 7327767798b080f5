# Linearity code tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools linearity.tcl]

# Records of known linearity, built by the procedures in tests/cases
source [file join $root tests cases linearity_records.tcl]

# Write a record into the scratch folder
proc record {name lines} {
    makeFile [join $lines \n] $name
}

proc figures {volts {vrefp 1.3} {vrefn 0.3}} {
    linearity::analyse [linearity::read [record linearity_case.txt [record_lines $volts]]] $vrefp $vrefn
}

# Compare figures with name, value and tolerance triples
proc expect {figures checks} {
    set misses {}
    foreach {name value tolerance} $checks {
        set got [dict get $figures $name]
        if {!(abs($got - $value) <= $tolerance)} {
            lappend misses "$name = $got, expected $value"
        }
    }
    if {[llength $misses] == 0} {
        return ok
    }
    return $misses
}

# Run the command line and collect its name = number lines
proc command_line {args} {
    global root
    set figures {}
    foreach line [split [exec tclsh [file join $root tools linearity.tcl] {*}$args] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set zero {dnl_lsb 0 1e-9 inl_lsb 0 1e-9 offset_mv 0 1e-9 gain_error_lsb 0 1e-9 gain_error_pct 0 1e-9}

# Every step is 1/256 V, so every figure is zero and both ties go to the lowest code
test linearity-ideal {ideal ramp} -body {
    expect [figures [volts_of [ideal_units]]] \
        [list lsb_v 0.00390625 1e-15 dnl_code 1 0 inl_code 0 0 {*}$zero]
} -result ok

# INL_k = B 4k(255 - k)/255^2 peaks at codes 127 and 128 (B x 65024/65025), a tie that goes to 127.
# DNL_k = 4B(256 - 2k)/255^2 peaks at codes 1 and 255 with opposite signs, a tie that goes to code 1.
foreach {name bow} {positive 0.8 negative -0.6} {
    test linearity-bow-$name "parabolic bow of $bow LSB" -body {
        set units [lmap code [ideal_units] {expr {$code + $bow * 4 * $code * (255 - $code) / 65025.0}}]
        expect [figures [volts_of $units]] [list \
            lsb_v 0.00390625 1e-15 \
            inl_signed [expr {$bow * 65024 / 65025.0}] 1e-9 inl_code 127 0 \
            dnl_signed [expr {$bow * 4 * 254 / 65025.0}] 1e-9 dnl_code 1 0 \
            offset_mv 0 1e-9 gain_error_pct 0 1e-9]
    } -result ok
}

# Codes 2 to 5 read 4, 5, 2 and 3 units. The step into code 2 is 3 units (DNL +2) and the step
# into code 4 is -3 units (DNL -4), every 8 codes. INL is +2 at codes 2 and 3 and -2 at 4 and 5.
# The total charge is unchanged, so gain and offset are zero.
test linearity-swap-bits-1-2 {charges of bits 1 and 2 swapped} -body {
    expect [figures [volts_of [weighted_units {1 4 2 8 16 32 64 128}]]] [list \
        dnl_signed -4 1e-9 dnl_code 4 0 dnl_lsb 4 1e-9 \
        inl_signed 2 1e-9 inl_code 2 0 inl_lsb 2 1e-9 \
        offset_mv 0 1e-9 gain_error_lsb 0 1e-9]
} -result ok

# The span is 256 units, so the end-point LSB is 256/255 units. The step into code 8 is 2 units
# (DNL 2 x 255/256 - 1 = +0.9921875), and code 15 reads 16 units like code 16 (DNL -1), which wins.
# INL_k = (255 b3 - k)/256 is +247/256 at code 8 and -247/256 at code 247, a tie that goes to 8.
# Gain is +1 LSB, which is 100/255 %.
test linearity-bit-3-large {bit 3 one unit large} -body {
    expect [figures [volts_of [weighted_units {1 2 4 9 16 32 64 128}]]] [list \
        lsb_v [expr {1 / 255.0}] 1e-15 \
        dnl_signed -1 1e-9 dnl_code 16 0 \
        inl_signed [expr {247 / 256.0}] 1e-9 inl_code 8 0 \
        gain_error_lsb 1 1e-9 gain_error_pct [expr {100 / 255.0}] 1e-9 offset_mv 0 1e-9]
} -result ok

# Steps at codes 60, 120 and 180 add up to zero, so the end points stay ideal. DNL is each step,
# and INL is the running sum (codes 60 to 119, then 120 to 179).
foreach {name steps dnl_signed dnl_code inl_signed inl_code} {
    negative-second {60 0.3 120 -0.4 180 0.1} -0.4 120 0.3 60
    positive-second {60 -0.3 120 0.4 180 -0.1} 0.4 120 -0.3 60
    negative-first {60 -0.4 120 0.3 180 0.1} -0.4 60 -0.4 60
    positive-first {60 0.4 120 -0.3 180 -0.1} 0.4 60 0.4 60
    inl-negative-second {60 0.3 120 -0.7 180 0.4} -0.7 120 -0.4 120
    inl-positive-second {60 -0.3 120 0.7 180 -0.4} 0.7 120 0.4 120
} {
    test linearity-worst-$name "worst of unequal steps $steps" -body {
        expect [figures [volts_of [stepped_units $steps]]] [list \
            dnl_signed $dnl_signed 1e-9 dnl_code $dnl_code 0 dnl_lsb [expr {abs($dnl_signed)}] 1e-9 \
            inl_signed $inl_signed 1e-9 inl_code $inl_code 0 inl_lsb [expr {abs($inl_signed)}] 1e-9]
    } -result ok
}

# Code 0 sits 2.5 mV above VREFN and the span is 0.995 of 255/256 V, which is -0.5 % or -1.275 LSB
test linearity-gain-offset {gain and offset errors} -body {
    set volts [lmap code [ideal_units] {expr {0.3025 + $code * 0.995 / 256}}]
    expect [figures $volts] [list \
        lsb_v [expr {0.995 / 256}] 1e-15 offset_mv 2.5 1e-9 \
        gain_error_pct -0.5 1e-9 gain_error_lsb -1.275 1e-9 dnl_lsb 0 1e-9 inl_lsb 0 1e-9]
} -result ok

# A parabolic gain curve of 1.0 mV at code 255 (DR7). With x = k/255 the end-point INL is
# 1 mV (x^3 - x) over the end-point LSB, largest near x = 1/sqrt(3), about 0.385 mV; DNL is the
# step of the cubic against the end-point LSB, largest at code 255.
test linearity-gain-curve {parabolic gain curve of 1.0 mV at code 255} -body {
    set error_v 1e-3
    set lsb [expr {(255 / 256.0 + $error_v) / 255}]
    set inl_worst 0
    set dnl_worst 0
    for {set k 0} {$k < 256} {incr k} {
        set x [expr {$k / 255.0}]
        set inl [expr {$error_v * ($x * $x * $x - $x) / $lsb}]
        if {abs($inl) > abs($inl_worst) + 1e-12} {
            set inl_worst $inl
            set inl_code $k
        }
        if {$k > 0} {
            set x0 [expr {($k - 1) / 255.0}]
            set dnl [expr {(1 / 256.0 + $error_v * ($x * $x * $x - $x0 * $x0 * $x0)) / $lsb - 1}]
            if {abs($dnl) > abs($dnl_worst) + 1e-12} {
                set dnl_worst $dnl
                set dnl_code $k
            }
        }
    }
    expect [figures [gain_curve_volts $error_v]] [list \
        inl_signed $inl_worst 1e-9 inl_code $inl_code 0 inl_lsb [expr {abs($inl_worst)}] 1e-9 \
        dnl_signed $dnl_worst 1e-9 dnl_code $dnl_code 0 \
        offset_mv 0 1e-9 gain_error_pct [expr {100 * $error_v / (255 / 256.0)}] 1e-9]
} -result ok

# With VREFP 1.8 V the ideal LSB is 1.5/256 V. Code 0 sits 1.2 mV below VREFN and the span is
# 1.002 of ideal, which is +0.2 % or +0.51 LSB.
test linearity-command-line {command line with its own references} -body {
    set volts [lmap code [ideal_units] {expr {0.2988 + $code * 1.002 * 1.5 / 256}}]
    set path [record linearity_wide.txt [record_lines $volts]]
    expect [command_line $path -vrefp 1.8 -vrefn 0.3] [list \
        lsb_v [expr {1.002 * 1.5 / 256}] 1e-8 offset_mv -1.2 1e-5 \
        gain_error_pct 0.2 1e-6 gain_error_lsb 0.51 1e-5 dnl_lsb 0 1e-9 inl_lsb 0 1e-9]
} -result ok

test linearity-write {written record reads back} -body {
    set volts [volts_of [weighted_units {1 2 4 9 16 32 64 128}]]
    set path [file join [temporaryDirectory] linearity_written.txt]
    linearity::write $path $volts
    set back [linearity::read $path]
    file delete $path
    set error [tcl::mathfunc::max {*}[lmap a $volts b $back {expr {abs($a - $b)}}]]
    list [llength $back] [expr {$error < 1e-12}]
} -result {256 1}

test linearity-profile {profile lengths and values} -body {
    lassign [linearity::profile [volts_of [weighted_units {1 4 2 8 16 32 64 128}]]] dnl inl
    list [llength $dnl] [llength $inl] [lrange $dnl 0 3] [lrange $inl 0 5]
} -result {255 256 {0.0 2.0 0.0 -4.0} {0.0 0.0 2.0 2.0 -2.0 -2.0}}

# Refused records
set ideal_lines [record_lines [volts_of [ideal_units]]]

test linearity-missing {missing record is refused} -body {
    linearity::read [file join [temporaryDirectory] linearity_absent.txt]
} -returnCodes error -match glob -result {*linearity_absent.txt does not exist}

test linearity-empty {record with only comments is refused} -body {
    linearity::read [record linearity_empty.txt {{# CODE VOUT (V)} {}}]
} -returnCodes error -match glob -result {*holds no codes}

test linearity-short {record of 255 codes is refused} -body {
    linearity::read [record linearity_short.txt [lrange $ideal_lines 0 254]]
} -returnCodes error -match glob -result {*stops at code 254, codes 0 to 255 are needed}

test linearity-long {record of 257 codes is refused} -body {
    linearity::read [record linearity_long.txt [concat $ideal_lines {{256 1.3}}]]
} -returnCodes error -match glob -result {*line 257: code 256 is one too many*}

test linearity-garbled {word in place of a voltage is refused} -body {
    linearity::read [record linearity_garbled.txt [lreplace $ideal_lines 100 100 {100 high}]]
} -returnCodes error -match glob -result {*line 101: voltage 'high' is not a number}

test linearity-duplicate {repeated code is refused} -body {
    linearity::read [record linearity_duplicate.txt [lreplace $ideal_lines 101 101 {100 0.6945}]]
} -returnCodes error -match glob -result {*line 102: code 100 is repeated}

test linearity-order {codes out of order are refused} -body {
    set lines [lreplace $ideal_lines 100 101 [lindex $ideal_lines 101] [lindex $ideal_lines 100]]
    linearity::read [record linearity_order.txt $lines]
} -returnCodes error -match glob -result {*line 101: code 101 is out of order, code 100 expected}

test linearity-code-word {code that is no integer is refused} -body {
    linearity::read [record linearity_code.txt [lreplace $ideal_lines 7 7 {7.0 0.327}]]
} -returnCodes error -match glob -result {*line 8: code '7.0' is not an integer}

test linearity-infinite {voltage out of range is refused} -body {
    linearity::read [record linearity_infinite.txt [lreplace $ideal_lines 3 3 {3 1e999}]]
} -returnCodes error -match glob -result {*line 4: voltage '1e999' is not finite}

test linearity-nan {voltage NaN is refused} -body {
    linearity::read [record linearity_nan.txt [lreplace $ideal_lines 3 3 {3 nan}]]
} -returnCodes error -match glob -result {*line 4: voltage 'nan' is not a number}

test linearity-extra-word {extra word on a line is refused} -body {
    linearity::read [record linearity_extra.txt [lreplace $ideal_lines 9 9 {9 0.335 V}]]
} -returnCodes error -match glob -result {*line 10: expected CODE VOUT, found 3 words}

test linearity-falling {falling end-point span is refused} -body {
    linearity::analyse [lreverse [volts_of [ideal_units]]] 1.3 0.3
} -returnCodes error -match glob -result {*end-point span is not positive*}

test linearity-references {VREFP at or below VREFN is refused} -body {
    linearity::analyse [volts_of [ideal_units]] 0.3 0.3
} -returnCodes error -match glob -result {*must be above VREFN*}

test linearity-command-line-refusal {command line exits non-zero on a bad record} -body {
    set path [record linearity_cli_short.txt [lrange $ideal_lines 0 254]]
    list [catch {exec tclsh [file join $root tools linearity.tcl] $path} message] \
        [string match {*stops at code 254*} $message]
} -result {1 1}

cleanupTests

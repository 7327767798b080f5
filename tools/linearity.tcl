#!/usr/bin/env tclsh
# Jarcap end-point linearity

namespace eval linearity {
    variable codes 256

    # Count magnitudes within this many LSB as equal, so that rounding cannot move the worst code between ties
    variable tie_lsb 1e-9
}

# Check a list of output voltages, one for each code
proc linearity::check_volts {volts} {
    variable codes
    if {[llength $volts] != $codes} {
        error "linearity: [llength $volts] voltages given, $codes needed"
    }
    set code 0
    foreach volt $volts {
        if {![string is double -strict $volt] || !(abs($volt) <= 1.7976931348623157e308)} {
            error "linearity: voltage '$volt' of code $code is not a finite number"
        }
        incr code
    }
}

# Read a record of CODE VOUT lines
proc linearity::read {path} {
    variable codes
    if {![file isfile $path]} {
        error "linearity: record $path does not exist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set volts {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "linearity: $path line $number"

        # Split into exactly two words
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$where: expected CODE VOUT, found [llength $words] words"
        }
        lassign $words word_code word_volt

        # Parse the code in decimal, since expr reads a leading zero as octal
        if {![regexp {^[0-9]+$} $word_code]} {
            error "$where: code '$word_code' is not an integer"
        }
        scan $word_code %d code
        set expected [llength $volts]
        if {$expected == $codes} {
            error "$where: code $code is one too many, the record must end at code [expr {$codes - 1}]"
        }
        if {$code != $expected} {
            if {$expected > 0 && $code == $expected - 1} {
                error "$where: code $code is repeated"
            }
            error "$where: code $code is out of order, code $expected expected"
        }

        # Parse the voltage in decimal or exponent notation
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word_volt]} {
            error "$where: voltage '$word_volt' is not a number"
        }
        scan $word_volt %g volt
        if {!(abs($volt) <= 1.7976931348623157e308)} {
            error "$where: voltage '$word_volt' is not finite"
        }
        lappend volts $volt
    }

    if {[llength $volts] == 0} {
        error "linearity: record $path holds no codes"
    }
    if {[llength $volts] != $codes} {
        error "linearity: record $path stops at code [expr {[llength $volts] - 1}],\
            codes 0 to [expr {$codes - 1}] are needed"
    }
    return $volts
}

# Write a record in the format that read takes
proc linearity::write {path volts} {
    check_volts $volts
    set channel [open $path w]
    puts $channel "# CODE VOUT (V)"
    set code 0
    foreach volt $volts {
        puts $channel [format "%d %.15g" $code $volt]
        incr code
    }
    close $channel
}

# Return the DNL of codes 1 to 255 and the INL of codes 0 to 255, in end-point LSB
proc linearity::profile {volts} {
    check_volts $volts
    set first [lindex $volts 0]
    set last [lindex $volts end]
    if {!($last > $first)} {
        error "linearity: end-point span is not positive (code 0 at $first V, code 255 at $last V)"
    }
    set lsb [expr {($last - $first) / ([llength $volts] - 1)}]

    set dnl {}
    set inl {}
    set code 0
    set previous $first
    foreach volt $volts {
        if {$code > 0} {
            lappend dnl [expr {($volt - $previous) / $lsb - 1.0}]
        }
        lappend inl [expr {($volt - $first) / $lsb - $code}]
        set previous $volt
        incr code
    }
    return [list $dnl $inl]
}

# Pick the largest magnitude, the lowest code on a tie
proc linearity::worst {values first_code} {
    variable tie_lsb
    set best_code $first_code
    set best [lindex $values 0]
    set code $first_code
    foreach value $values {
        if {abs($value) > abs($best) + $tie_lsb} {
            set best $value
            set best_code $code
        }
        incr code
    }
    return [list $best_code $best]
}

# Reduce a record to its figures
proc linearity::analyse {volts vrefp vrefn} {
    foreach {name value} [list VREFP $vrefp VREFN $vrefn] {
        if {![string is double -strict $value]} {
            error "linearity: $name '$value' is not a number"
        }
    }
    if {!($vrefp > $vrefn)} {
        error "linearity: VREFP ($vrefp V) must be above VREFN ($vrefn V)"
    }
    lassign [profile $volts] dnl inl
    lassign [worst $dnl 1] dnl_code dnl_signed
    lassign [worst $inl 0] inl_code inl_signed

    set first [lindex $volts 0]
    set span [expr {[lindex $volts end] - $first}]
    set ideal_lsb [expr {($vrefp - $vrefn) / 256.0}]
    set ideal_span [expr {255 * $ideal_lsb}]

    dict create \
        lsb_v [expr {$span / 255.0}] \
        dnl_lsb [expr {abs($dnl_signed)}] \
        dnl_code $dnl_code \
        dnl_signed $dnl_signed \
        inl_lsb [expr {abs($inl_signed)}] \
        inl_code $inl_code \
        inl_signed $inl_signed \
        offset_mv [expr {($first - $vrefn) * 1e3}] \
        gain_error_lsb [expr {($span - $ideal_span) / $ideal_lsb}] \
        gain_error_pct [expr {($span / $ideal_span - 1.0) * 100.0}]
}

# Print figures as name = number lines
proc linearity::main {arguments} {
    set usage "usage: tclsh linearity.tcl RECORD ?-vrefp VOLTS? ?-vrefn VOLTS?"
    set record ""
    set vrefp 1.3
    set vrefn 0.3
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -vrefp - -vrefn {
                if {[llength $arguments] == 0} {
                    error "linearity: $argument needs a value\n$usage"
                }
                set arguments [lassign $arguments [string range $argument 1 end]]
            }
            default {
                if {[string match -* $argument] || $record ne ""} {
                    error "linearity: unexpected argument '$argument'\n$usage"
                }
                set record $argument
            }
        }
    }
    if {$record eq ""} {
        error $usage
    }

    set volts [read $record]
    puts "linearity: $record holds [llength $volts] codes, VREFP $vrefp V, VREFN $vrefn V"
    dict for {name value} [analyse $volts $vrefp $vrefn] {
        if {[string match *_code $name]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

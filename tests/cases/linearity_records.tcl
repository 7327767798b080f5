# Jarcap linearity test records
#
# tests/linearity.test sources this file to build the 256-code records of its cases: an ideal ramp, ramps with
# a known parabolic bow, bits with wrong weights, unequal steps, and a parabolic gain curve. Each record is a
# list of volts for codes 0 to 255, with VREFN 0.3 V and VREFP 1.3 V unless a case says otherwise.

# Turn units of 1/256 V above VREFN = 0.3 V into volts
proc volts_of {units} {
    lmap unit $units {expr {0.3 + $unit / 256.0}}
}

# Return the ideal units of codes 0 to 255
proc ideal_units {} {
    set units {}
    for {set code 0} {$code < 256} {incr code} {
        lappend units $code
    }
    return $units
}

# Sum the unit charges of the ones in each code
proc weighted_units {weights} {
    lmap code [ideal_units] {
        set sum 0
        for {set bit 0} {$bit < 8} {incr bit} {
            if {$code & (1 << $bit)} {
                incr sum [lindex $weights $bit]
            }
        }
        set sum
    }
}

# Add steps, given as code and size in LSB, to the ideal ramp
proc stepped_units {steps} {
    lmap code [ideal_units] {
        set sum $code
        foreach {at size} $steps {
            if {$code >= $at} {
                set sum [expr {$sum + $size}]
            }
        }
        set sum
    }
}

# Format record lines, alternating decimal and exponent notation
proc record_lines {volts} {
    set lines {}
    set code 0
    foreach volt $volts {
        lappend lines [format [expr {$code % 2 ? "%d %.15e" : "%d %.15g"}] $code $volt]
        incr code
    }
    return $lines
}

# Add the error of a parabolic gain curve: the error's slope grows as x^2 over the span, so the error is its
# integral, error_v (k/255)^3, which reaches error_v at code 255
proc gain_curve_volts {error_v} {
    lmap code [ideal_units] {expr {0.3 + $code / 256.0 + $error_v * pow($code / 255.0, 3)}}
}

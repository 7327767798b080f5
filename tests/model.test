# Real-number model tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench model_lib.tcl]
source [file join $root tools linearity.tcl]

set unit 9.2e-15

# Build a parameter set from the ideal array and a Vd function of OUT
proc ideal_params {{vd_function {apply {{v} {expr {0.0}}}}}} {
    global unit
    set params [dict create c_bt $unit c_f [expr {256 * $unit}] c_p 0.0]
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set params c_b$bit [expr {$unit * (1 << $bit)}]
    }
    set points {}
    for {set k 0} {$k <= 40} {incr k} {
        set out [expr {0.3 + 0.025 * $k}]
        lappend points [list $out [{*}$vd_function $out]]
    }
    dict set params vd $points
    return $params
}

# Run the model over every code in a scratch folder
proc run_model {params {v_res 0.0}} {
    set folder [file join [temporaryDirectory] model-[incr ::run_count]]
    file mkdir $folder
    set path [file join $folder params.txt]
    model::write_params $path $params $v_res
    puts "    model run in $folder"
    set volts [linearity::read [model::sweep $folder $path]]
    file delete -force $folder
    return $volts
}
set run_count 0

# Largest difference between two lists, in volts
proc max_difference {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc ideal_volts {{offset 0.0}} {
    set volts {}
    for {set code 0} {$code < 256} {incr code} {
        lappend volts [expr {0.3 + $offset + $code / 256.0}]
    }
    return $volts
}

test model-ideal {ideal parameters give VCM + code/256 V at every code} -body {
    set worst [max_difference [run_model [ideal_params]] [ideal_volts]]
    expr {$worst < 1e-9 ? "ok" : "worst difference $worst V"}
} -result ok

test model-vres {Vres shifts every code by its own value} -body {
    set worst [max_difference [run_model [ideal_params] 1e-3] [ideal_volts 1e-3]]
    expr {$worst < 1e-9 ? "ok" : "worst difference $worst V"}
} -result ok

test model-bit-weight {bit 3 one unit large adds one unit at code 8 only} -body {
    set params [ideal_params]
    dict set params c_b3 [expr {9 * $unit}]
    set volts [run_model $params]
    # C_F is unchanged, so code 8 reads 9 units and code 7 stays at 7
    list [format %.9f [lindex $volts 7]] [format %.9f [lindex $volts 8]]
} -result [list [format %.9f [expr {0.3 + 7 / 256.0}]] [format %.9f [expr {0.3 + 9 / 256.0}]]]

# Parabolic 1/A(V) = a + b (V - 0.8)^2, so Vd(V) = a (V - 0.3) + b/3 ((V - 0.8)^3 + 0.125),
# which is zero at 0.3 V. With C_p = 0 the array and C_F are equal, so 1/beta = 2 and code 255
# reads 2 (Vd(V) - Vd(0.3)) low: 2 (0.996 a + b/3 x 0.24703) = 0.93 mV for a = 1/3000, b = 1.6e-3.
proc parabolic_vd {v} {
    set a [expr {1.0 / 3000}]
    set b 1.6e-3
    expr {$a * ($v - 0.3) + $b / 3 * (pow($v - 0.8, 3) + 0.125)}
}

proc parabolic_expected {code} {
    set target [expr {0.3 + $code / 256.0}]
    set v $target
    for {set n 0} {$n < 20} {incr n} {
        set v [expr {$target - 2 * [parabolic_vd $v]}]
    }
    return $v
}

test model-gain-curve {parabolic gain curve: code 255 reads its integral, about 0.93 mV low} -body {
    set volts [run_model [ideal_params parabolic_vd]]
    set error_255 [expr {([lindex $volts 255] - (0.3 + 255 / 256.0)) * 1e3}]
    set miss_255 [expr {abs([lindex $volts 255] - [parabolic_expected 255])}]
    set miss_128 [expr {abs([lindex $volts 128] - [parabolic_expected 128])}]
    if {$miss_255 > 1e-6 || $miss_128 > 1e-6} {
        return "code 255 off by $miss_255 V, code 128 off by $miss_128 V"
    }
    format %.2f $error_255
} -result -0.93

# Run the model with the reference pins at given levels
proc run_model_refs {vrefp vrefn} {
    set folder [file join [temporaryDirectory] model-[incr ::run_count]]
    file mkdir $folder
    set path [file join $folder params.txt]
    model::write_params $path [ideal_params] 0.0
    puts "    model run in $folder, VREFP $vrefp V, VREFN $vrefn V"
    set volts [linearity::read [model::sweep $folder $path $vrefp $vrefn]]
    file delete -force $folder
    return $volts
}

test model-vrefn-level {VREFN 0.3 mV high scales the swing, and VCM alone sets code 0} -body {
    set volts [run_model_refs 1.3 0.3003]
    set expected_255 [expr {0.3 + 255 / 256.0 * (1.3 - 0.3003)}]
    list [format %.9f [lindex $volts 0]] [format %.9f [lindex $volts 255]] [format %.9f [lindex $volts 128]]
} -result [list [format %.9f 0.3] [format %.9f [expr {0.3 + 255 / 256.0 * 0.9997}]] [format %.9f [expr {0.3 + 0.5 * 0.9997}]]]

test model-vrefp-level {VREFP 0.5 mV low lowers code 255 by 255/256 of it} -body {
    set volts [run_model_refs 1.2995 0.3]
    format %.4f [expr {([lindex $volts 255] - (0.3 + 255 / 256.0)) * 1e3}]
} -result [format %.4f [expr {-0.5 * 255 / 256.0}]]

test model-level-garbled {a reference level that is no number stops the sweep} -body {
    set folder [file join [temporaryDirectory] model-garbled]
    file mkdir $folder
    set path [file join $folder params.txt]
    model::write_params $path [ideal_params] 0.0
    set status [catch {model::sweep $folder $path 1.3 0.3volt} message]
    file delete -force $folder
    list $status [string match "*not a number*" $message]
} -result {1 1}

test model-unknown-parameter {a parameter file with an unknown name is refused} -body {
    set folder [file join [temporaryDirectory] model-bad]
    file mkdir $folder
    set path [file join $folder params.txt]
    model::write_params $path [ideal_params] 0.0
    set handle [open $path a]
    puts $handle "c_q 1e-15"
    close $handle
    set status [catch {model::sweep $folder $path} message]
    file delete -force $folder
    list $status [string match "*unknown parameter c_q*" $message]
} -result {1 1}

cleanupTests

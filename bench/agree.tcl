# Jarcap agreement bench: model against transistors

source [file join [file dirname [info script]] model_lib.tcl]
source [file join [file dirname [info script]] .. tools linearity.tcl]

model::main {
    set codes {0 1 2 4 8 15 16 31 32 63 64 127 128 191 192 255}
    set folder [model::run_setting SIGNOFF_DIR]

    # Measure the blocks for the model at this corner
    set params [model::measure $folder]

    # Write the code sources, one code a clock, captured at the CLK fall at k + 0.5 us
    # Each bit moves phase_code after the fall, as the code register's output does in the routed sequencer.
    set sources {}
    foreach bit {7 6 5 4 3 2 1 0} {
        set points [list 0 [expr {([lindex $codes 0] >> $bit) & 1 ? "{vdd}" : 0}]]
        set level [lindex $points 1]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set next [expr {([lindex $codes $k] >> $bit) & 1 ? "{vdd}" : 0}]
            if {$next ne $level} {
                lappend points "{${k}.5u + phase_code - phase_edge/2}" $level "{${k}.5u + phase_code + phase_edge/2}" $next
                set level $next
            }
        }
        lappend sources "Vcode$bit code$bit 0 pwl([join $points])"
    }
    set clocks [llength $codes]

    # Include the kit's cells
    set cells [model::kit_cells]
    # The sources follow the deck, which defines phase_code and phase_edge
    set body [join [list ".include $cells" \
        ".control" "set agree_stop = ${clocks}u" "let agree_clocks = $clocks" ".endc" \
        ".include bench/agree.spice" {*}$sources] \n]

    # Run the analog core on transistors from the phase harness
    model::say "analog core on transistors from the phase harness at [llength $codes] codes"
    set log [model::ngspice $folder transistors $body]
    set transistors {}
    foreach line [split $log \n] {
        if {[regexp {^agree_out = (\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "unreadable OUT sample: $line"
            }
            lappend transistors $value
        }
    }
    if {[llength $transistors] != $clocks} {
        error "got [llength $transistors] OUT samples for $clocks codes; see [file join $folder transistors.log]"
    }

    # Take Vres from code 0, the first reset-to-amplify of the same run
    # Code 0 then agrees by construction, and the other fifteen codes are the test.
    set params_path [file join $folder model_params.txt]
    model::write_params $params_path $params 0.0
    set model_out [linearity::read [model::sweep $folder $params_path [dict get $params vrefp] [dict get $params vrefn]]]
    set v_res [expr {[lindex $transistors 0] - [lindex $model_out 0]}]
    model::write_params $params_path $params $v_res
    model::say [format "Vres %.4f mV; model over 256 codes" [expr {$v_res * 1e3}]]
    set model_out [linearity::read [model::sweep $folder $params_path [dict get $params vrefp] [dict get $params vrefn]]]

    # Compare at every code
    set worst 0.0
    foreach code $codes measured $transistors {
        set modelled [lindex $model_out $code]
        set diff [expr {($modelled - $measured) * 1e3}]
        model::say [format "code %3d: transistors %.6f V, model %.6f V, difference %+.4f mV" $code $measured $modelled $diff]
        if {abs($diff) > abs($worst)} {
            set worst $diff
        }
    }
    puts [format "max_diff_mv = %.6g" [expr {abs($worst)}]]
    puts [format "offset_mv = %.6g" [expr {([lindex $transistors 0] - $model::vrefn) * 1e3}]]
    puts [format "v_res_mv = %.6g" [expr {$v_res * 1e3}]]

    # Report the reference pins' DC input currents through their 1 kOhm sources
    puts [format "vrefp_in_ua = %.6g" [expr {($model::vrefp - [dict get $params vrefp]) / 1e3 * 1e6}]]
    puts [format "vrefn_in_ua = %.6g" [expr {($model::vrefn - [dict get $params vrefn]) / 1e3 * 1e6}]]
}

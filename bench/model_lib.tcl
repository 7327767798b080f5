# Jarcap model bench procedures

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit_verilog ""
    variable vrefp 1.3
    variable vrefn 0.3
    variable vcm 0.3
}

proc model::fail {text} {
    return -code error "model: $text"
}

# Run a bench's main procedure, and exit non-zero on any failure
proc model::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr $message
        exit 1
    }
}

proc model::say {text} {
    puts "model: $text"
    flush stdout
}

# Read the run's folder, header and netlist from the sign-off environment
proc model::run_setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc model::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc model::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Name the kit's cell netlist, which a command bench does not get from signoff
proc model::kit_cells {} {
    return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# Run one ngspice deck in a folder, one thread, as a sign-off run would
# The folder's .spiceinit is written here, so it repeats the optran init line of signoff/jarcap.toml.
proc model::ngspice {folder name body} {
    variable root
    set header [run_setting SIGNOFF_HEADER]
    set netlist [run_setting SIGNOFF_NETLIST]
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\nsetcs sourcepath = ( \$sourcepath '$root' )\noptran 1 1 1 100n 200u 0\n"
    write_text [file join $folder $name.spice] \
        "Jarcap $name\n.include $header\n.include $netlist\n$body\n.end\n"

    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $name.spice >& $name.log} message]
    cd $here
    if {$status} {
        fail "ngspice $name failed ($message); see [file join $folder $name.log]"
    }
    return [read_text [file join $folder $name.log]]
}

# Measure the array charges, C_p and the op-amp's DC transfer in one session
proc model::measure {folder} {
    say "array charges and op-amp DC transfer at $::env(SIGNOFF_CORNER), seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none (nominal)"}]"
    # Tighten the tolerances, because Vd moves by tens of microvolts over the sweep
    # Raise the sweep's iteration limit from 50, with which most points at ss_cold fell to gmin and source stepping
    # and then to a 200 us transient operating point each.
    # Include the kit's cells for the PD buffer
    set cells [kit_cells]
    set log [ngspice $folder params ".option reltol=1e-6 vntol=1e-10 itl2=500\n.include $cells\n.include bench/model_params.spice"]

    # Take the reference pins' levels from a session of their own, with the sign-off tolerances
    # In the tight session above, the held network needs gmin stepping at every point of the sweep.
    append log [ngspice $folder refs ".include $cells\n.include bench/model_refs.spice"]

    set params [dict create]
    set vd {}
    set out ""
    foreach line [split $log \n] {
        if {![regexp {^param_(\w+) = (\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "unreadable parameter line: $line"
        }
        switch -- $name {
            vd_out {
                set out $value
            }
            vd_in {
                if {$out eq ""} {
                    fail "a Vd point has no OUT level: $line"
                }
                lappend vd [list $out $value]
                set out ""
            }
            default {
                dict set params $name $value
            }
        }
    }

    foreach name {c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_b6 c_b7 c_bt c_f c_p vrefp vrefn} {
        if {![dict exists $params $name]} {
            fail "ngspice gave no $name; see [file join $folder params.log]"
        }
    }
    foreach name {c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_b6 c_b7 c_bt c_f} {
        if {!([dict get $params $name] > 1e-15 && [dict get $params $name] < 1e-11)} {
            fail "$name = [dict get $params $name] F is no array capacitance"
        }
    }
    # Hold the pins' levels to within 20 mV of the sources, which only a broken network misses
    foreach name {vrefp vrefn} {
        variable $name
        if {abs([dict get $params $name] - [set $name]) > 0.02} {
            fail "$name = [dict get $params $name] V at the pin is no reference level"
        }
    }
    say [format "reference pins at %.6f V and %.6f V" [dict get $params vrefp] [dict get $params vrefn]]
    if {[llength $vd] != 21} {
        fail "the op-amp sweep gave [llength $vd] points, not 21; see [file join $folder params.log]"
    }
    set previous -1
    foreach point $vd {
        lassign $point out input
        if {$out <= $previous || abs($input) > 0.05} {
            fail "the op-amp sweep did not hold OUT (OUT $out V, Vd $input V)"
        }
        set previous $out
    }
    dict set params vd $vd
    return $params
}

# Write the model's parameter file
proc model::write_params {path params v_res} {
    set lines [list "# Jarcap model parameters, written by bench/model_lib.tcl"]
    foreach name {c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_b6 c_b7 c_bt c_f c_p} {
        lappend lines [format "%s %.12e" $name [dict get $params $name]]
    }
    lappend lines [format "v_res %.12e" $v_res]
    foreach point [dict get $params vd] {
        lappend lines [format "vd %.12e %.12e" {*}$point]
    }
    write_text $path "[join $lines \n]\n"
}

# Run the model over every code, with the reference pins at the given levels, and return the record's path
proc model::sweep {folder params_path {vrefp_pin ""} {vrefn_pin ""}} {
    variable root
    variable vrefp
    variable vrefn
    if {$vrefp_pin eq ""} {
        set vrefp_pin $vrefp
    }
    if {$vrefn_pin eq ""} {
        set vrefn_pin $vrefn
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set image [file join $folder model_sweep.vvp]
    set record [file join $folder model_codes.txt]
    file delete -force $image $record
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -DSKY130_FD_SC_HD__CLKDLYBUF4S50_1_V \
            -o $image $kit/primitives.v $kit/sky130_fd_sc_hd.v \
            $root/tb/sky130_fd_sc_hd__clkdlybuf4s50_1.v $root/rtl/jarcap_seq.sv \
            $root/rtl/jarcap_dac_model.sv $root/tb/jarcap_model_sweep.sv 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +jarcap_model=$params_path +record=$record \
            +vrefp=$vrefp_pin +vrefn=$vrefn_pin 2>@1} message]} {
        fail "the model sweep failed: $message"
    }
    if {[regexp -nocase -line {^.*(error|fatal).*$} $message line]} {
        fail "the model sweep reported: $line"
    }
    return $record
}

# Yosys JSON to kit-ordered SPICE

package require json
package require cmdline

set usage "usage: tclsh synth/netlist_spice.tcl ?-spef ROUTED.spef? ?-generator SCRIPT?\
    NETLIST.json KIT_CELLS.spice OUT.spice PORT..."
set options {
    {spef.arg "" "SPEF whose net totals become wire capacitors"}
    {generator.arg "synth/jarcap_seq.tcl" "script named as the source of the netlist"}
}
if {[catch {array set option [cmdline::getoptions argv $options]}] || [llength $argv] < 4} {
    puts stderr $usage
    exit 1
}
set port_names [lassign $argv json_path kit_path out_path]

proc fail {text} {
    puts stderr "netlist_spice: $text"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    return $text
}

# Read the pin order of every kit cell
set kit_pins [dict create]
set subckt_line ""
foreach line [split [read_text $kit_path] \n] {
    if {$subckt_line ne "" && [string index $line 0] eq "+"} {
        append subckt_line " " [string range $line 1 end]
        continue
    }
    if {$subckt_line ne ""} {
        set words [regexp -all -inline {\S+} $subckt_line]
        dict set kit_pins [lindex $words 1] [lrange $words 2 end]
        set subckt_line ""
    }
    if {[string match -nocase ".subckt *" $line]} {
        set subckt_line $line
    }
}
if {[dict size $kit_pins] == 0} {
    fail "no .subckt found in $kit_path"
}

# Pick the top module
set design [json::json2dict [read_text $json_path]]
set top ""
dict for {name module} [dict get $design modules] {
    if {[dict exists $module attributes top]} {
        set top $name
    }
}
if {$top eq ""} {
    fail "no top module in $json_path"
}
set module [dict get $design modules $top]

# Name the nets, ports first
# Yosys does not keep the port order of the source, so the order is given on
# the command line and checked against the module.
set module_ports [lsort [dict keys [dict get $module ports]]]
if {[lsort $port_names] ne $module_ports} {
    fail "port list \"$port_names\" does not match the ports of $top: $module_ports"
}
set net_names [dict create]
set used_names [dict create VPWR 1 VGND 1]
foreach name $port_names {
    set bits [dict get $module ports $name bits]
    if {[llength $bits] != 1} {
        fail "port $name is [llength $bits] bits wide; split the ports first"
    }
    set bit [lindex $bits 0]
    if {![string is integer -strict $bit]} {
        fail "port $name is tied to the constant $bit"
    }
    if {[dict exists $net_names $bit]} {
        fail "ports [dict get $net_names $bit] and $name share one net"
    }
    dict set net_names $bit $name
    dict set used_names $name 1
}
set visible_nets {}
dict for {name net} [dict get $module netnames] {
    if {![dict get $net hide_name]} {
        lappend visible_nets [list [string match *.* $name] $name [dict get $net bits]]
    }
}

# Prefer top-level names to the port names of flattened modules
foreach entry [lsort -index 0 -integer $visible_nets] {
    lassign $entry nested name bits
    set index 0
    foreach bit $bits {
        if {[string is integer -strict $bit] && ![dict exists $net_names $bit]} {
            set candidate [spice_name $name]
            if {[llength $bits] > 1} {
                append candidate _$index
            }
            if {![dict exists $used_names $candidate]} {
                dict set net_names $bit $candidate
                dict set used_names $candidate 1
            }
        }
        incr index
    }
}

proc net_of {bit} {
    global net_names used_names
    if {![string is integer -strict $bit]} {
        fail "a cell pin is tied to the constant $bit; map constants to sky130_fd_sc_hd__conb_1"
    }
    if {![dict exists $net_names $bit]} {
        set name net$bit
        while {[dict exists $used_names $name]} {
            append name _
        }
        dict set net_names $bit $name
        dict set used_names $name 1
    }
    return [dict get $net_names $bit]
}

# Write one instance line for each kit cell
set lines {}
set used_nets [dict create]
set cell_count [dict create]
set instance_names [dict create]
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        fail "cell $name has type $type, which is not a kit cell"
    }
    if {[string index $name 0] eq "\$"} {
        set instance X[dict size $instance_names]
    } else {
        set instance X[spice_name $name]
    }
    while {[dict exists $instance_names $instance]} {
        append instance _
    }
    dict set instance_names $instance 1
    set connections [dict get $cell connections]
    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        switch -- $pin {
            VPWR - VPB { lappend nodes VPWR }
            VGND - VNB { lappend nodes VGND }
            default {
                if {![dict exists $connections $pin]} {
                    if {[dict exists $design modules $type ports $pin direction]
                            && [dict get $design modules $type ports $pin direction] eq "output"} {
                        lappend nodes ${instance}_${pin}_open
                        continue
                    }
                    fail "cell $name ($type) leaves input $pin unconnected"
                }
                set bits [dict get $connections $pin]
                if {[llength $bits] != 1} {
                    fail "cell $name ($type) pin $pin is [llength $bits] bits wide"
                }
                set node [net_of [lindex $bits 0]]
                dict set used_nets $node 1
                lappend nodes $node
            }
        }
    }
    dict for {pin bits} $connections {
        if {$pin ni [dict get $kit_pins $type]} {
            fail "cell $name ($type) has pin $pin, which the kit cell lacks"
        }
    }
    lappend lines "$instance [join $nodes] $type"
    dict incr cell_count $type
}

# Read each net's total capacitance from the SPEF
# The total holds ground and coupling capacitance alike, and all of it goes to
# VGND. Names are matched without the SPEF's escapes.
proc read_spef {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale ""
    set name_map [dict create]
    set totals [dict create]
    set in_map 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> value unit]} {
            set unit_scale [dict create FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6]
            set unit [string toupper $unit]
            if {![dict exists $unit_scale $unit] || ![string is double -strict $value]} {
                fail "$path has the capacitance unit \"$value $unit\""
            }
            set scale [expr {$value * [dict get $unit_scale $unit]}]
        } elseif {$line eq "*NAME_MAP"} {
            set in_map 1
        } elseif {$in_map && [regexp {^(\*\d+)\s+(\S+)$} $line -> key name]} {
            dict set name_map $key $name
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key total]} {
            set in_map 0
            set name [expr {[dict exists $name_map $key] ? [dict get $name_map $key] : $key}]
            regsub -all {\\(.)} $name {\1} name
            if {![string is double -strict $total]} {
                fail "$path gives net $name the total \"$total\""
            }
            dict set totals $name $total
        } elseif {[string match {\*[A-Z]*} $line]} {
            set in_map 0
        }
    }
    if {$scale eq ""} {
        fail "$path has no *C_UNIT line"
    }
    if {[dict size $totals] == 0} {
        fail "$path has no *D_NET"
    }
    set farads [dict create]
    dict for {name total} $totals {
        dict set farads $name [expr {$total * $scale}]
    }
    return $farads
}

# Write one wire capacitor to VGND for each net
set wire_lines {}
if {$option(spef) ne ""} {
    set netnames [dict get $module netnames]
    set capped [dict create]
    dict for {name farads} [read_spef $option(spef)] {
        if {![dict exists $netnames $name]} {
            fail "SPEF net $name is not a net of $top"
        }
        set bits [dict get $netnames $name bits]
        if {[llength $bits] != 1} {
            fail "SPEF net $name is [llength $bits] bits wide in $top"
        }
        set node [net_of [lindex $bits 0]]
        if {[dict exists $capped $node]} {
            fail "SPEF nets [dict get $capped $node] and $name are one node, $node"
        }
        dict set capped $node $name
        if {$farads > 0} {
            lappend wire_lines [format "Cwire_%s %s VGND %.4e" $node $node $farads]
        }
    }

    # Every net that reaches a cell pin must have been extracted
    dict for {bit node} $net_names {
        if {![dict exists $capped $node] && [dict exists $used_nets $node]} {
            fail "net $node has no parasitics in $option(spef)"
        }
    }
}

# Wrap the port list at about 100 characters
set header ".subckt $top"
set port_lines {}
foreach name [concat $port_names VPWR VGND] {
    if {[string length "$header $name"] > 100} {
        lappend port_lines $header
        set header "+"
    }
    append header " $name"
}
lappend port_lines $header

set channel [open $out_path w]
puts $channel "* $top gate-level netlist for sky130_fd_sc_hd"
puts $channel "* Generated by $option(generator). It must not be edited. Rerun that script to change it."
puts $channel ""
puts $channel [join $port_lines \n]
puts $channel [join $lines \n]
if {[llength $wire_lines] > 0} {
    puts $channel "* Wire capacitance of each net, total from [file tail $option(spef)]"
    puts $channel [join $wire_lines \n]
}
puts $channel ".ends $top"
close $channel

# Report the cells used
puts "netlist_spice: wrote [llength $lines] instances to $out_path"
if {[llength $wire_lines] > 0} {
    puts "netlist_spice: wrote [llength $wire_lines] wire capacitors from $option(spef)"
}
foreach type [lsort [dict keys $cell_count]] {
    puts [format "netlist_spice:   %-34s %3d" $type [dict get $cell_count $type]]
}

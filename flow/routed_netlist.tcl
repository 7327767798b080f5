# Jarcap routed sequencer to SPICE

yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells $kit/spice/sky130_fd_sc_hd.spice
set results build/flow/results/sky130hd/jarcap_seq/base
set out build/flow/jarcap_seq.spice
set ports {
    CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 PH1E PH1 PH2
    SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
    SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
}

proc step {text} {
    puts "routed_netlist: $text"
    flush stdout
}

proc fail {text} {
    puts stderr "routed_netlist: $text"
    exit 1
}

file delete -force $out build/flow/jarcap_seq.routed.json
foreach name {6_final.v 6_final.spef 6_final.def} {
    if {![file exists $results/$name]} {
        fail "no $results/$name; run make flow first"
    }
}

# Check what the routed Verilog leaves out
# OpenROAD writes the Verilog without physical-only cells. Taps and fills hold
# no devices in the kit's SPICE, so they are dropped, and any other such cell
# (a decap, say) stops the conversion rather than vanish from the decks.
set channel [open $results/6_final.v r]
set verilog [read $channel]
close $channel
set channel [open $results/6_final.def r]
set def [read $channel]
close $channel
if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $def -> components]} {
    fail "$results/6_final.def has no COMPONENTS section"
}
set written [dict create]
foreach {match master} [regexp -all -inline -line {^\s*(sky130_\S+)\s} $verilog] {
    dict set written $master 1
}
set dropped [dict create]
foreach {match master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components] {
    if {![dict exists $written $master]} {
        dict incr dropped $master
    }
}
dict for {master count} $dropped {
    if {![regexp {^sky130_fd_sc_hd__(tapvpwrvgnd_1|fill_\d+)$} $master]} {
        fail "$count $master cells are in the layout but not in the routed Verilog"
    }
    step "leaving out $count $master, which holds no devices"
}

step "reading $results/6_final.v"
read_liberty -lib $liberty
read_verilog $results/6_final.v
hierarchy -check -top jarcap_seq
select -assert-none t:\$*
write_json build/flow/jarcap_seq.routed.json

step "writing $out"
exec tclsh synth/netlist_spice.tcl -spef $results/6_final.spef -generator flow/routed_netlist.tcl \
    build/flow/jarcap_seq.routed.json $cells $out {*}$ports >@ stdout

step "done"

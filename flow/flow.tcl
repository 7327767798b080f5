# Jarcap flow bench

package require json

set work build/flow
set results $work/results/sky130hd/jarcap_seq/base
set logs $work/logs/sky130hd/jarcap_seq/base
set reports $work/reports/sky130hd/jarcap_seq/base
set synthesised build/seq/jarcap_seq.v
set kept_list build/seq/jarcap_seq.kept
set delay_cell sky130_fd_sc_hd__clkdlybuf4s50_1

proc say {text} {
    puts "flow: $text"
    flush stdout
}

proc fail {text} {
    puts "flow: $text"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Map every instance of a Verilog netlist to its cell type
proc instances {path} {
    set cells [dict create]
    set pattern {^\s*(sky130_\S+)\s+(\\\S+\s|\S+)\s*\(}
    foreach {match type name} [regexp -all -inline -line $pattern [read_text $path]] {
        set name [string trim $name]
        if {[string index $name 0] eq "\\"} {
            set name [string range $name 1 end]
        }
        dict set cells $name $type
    }
    if {[dict size $cells] == 0} {
        fail "no kit cell found in $path"
    }
    return $cells
}

# Check that the flow has run
foreach path [list $results/6_final.v $results/6_final.spef $results/6_final.sdc \
        $logs/5_2_route.json $logs/6_report.log $reports/5_route_drc.rpt $synthesised $kept_list] {
    if {![file exists $path]} {
        fail "no $path; the flow has not run (make flow)"
    }
}

# List the cells the flow must keep
# These are the kept cells of the synthesis and every delay cell in it.
set expected [dict create]
foreach line [split [string trim [read_text $kept_list]] \n] {
    if {[llength $line] != 2} {
        fail "cannot read \"$line\" in $kept_list"
    }
    dict set expected {*}$line
}
dict for {name type} [instances $synthesised] {
    if {$type eq $delay_cell} {
        dict set expected $name $type
    }
}
set delay_count [llength [lsearch -all -exact [dict values $expected] $delay_cell]]
say "[dict size $expected] kept cells in the synthesis, $delay_count of them delay cells"

# Compare them with the routed netlist
set routed [instances $results/6_final.v]
say "[dict size $routed] cells in $results/6_final.v"
set problems {}
dict for {name type} $expected {
    if {![dict exists $routed $name]} {
        lappend problems "$name ($type) is missing"
    } elseif {[dict get $routed $name] ne $type} {
        lappend problems "$name is [dict get $routed $name], not $type"
    }
}
if {[llength $problems] > 0} {
    foreach problem $problems {
        say "kept cell $problem"
    }
    fail "the routed netlist lost or changed [llength $problems] kept cells"
}
say "every kept cell is in the routed netlist with its own type"

# Count routing and antenna violations
set metrics [json::json2dict [read_text $logs/5_2_route.json]]
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "$logs/5_2_route.json holds no $key"
    }
}
set drc_errors [dict get $metrics detailedroute__route__drc_errors]
set antenna_nets [dict get $metrics detailedroute__antenna__violating__nets]
set drc_reported [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$drc_reported != $drc_errors} {
    fail "$reports/5_route_drc.rpt lists $drc_reported violations, the metrics $drc_errors"
}
say "$drc_errors routing violations, $antenna_nets nets over the antenna rule"

# Read the Liberty files the flow used for each corner
set corner_libraries [dict create]
foreach {match corner path} [regexp -all -inline -line {^read_liberty -corner (\S+) (\S+)$} \
        [read_text $logs/6_report.log]] {
    dict lappend corner_libraries $corner $path
}

# Time each corner alone with the routed parasitics
set slacks [dict create]
foreach corner {slow fast} {
    if {![dict exists $corner_libraries $corner]} {
        fail "$logs/6_report.log names no $corner corner"
    }
    set libraries [dict get $corner_libraries $corner]
    if {[llength $libraries] != 1} {
        fail "the $corner corner has [llength $libraries] Liberty files; sta_corner.tcl reads one"
    }
    say "timing the $corner corner with [file tail [lindex $libraries 0]]"
    set ::env(JARCAP_LIBERTY) [lindex $libraries 0]
    set ::env(JARCAP_NETLIST) $results/6_final.v
    set ::env(JARCAP_SDC) $results/6_final.sdc
    set ::env(JARCAP_SPEF) $results/6_final.spef
    set failed [catch {exec sta -no_init -no_splash -threads 1 -exit flow/sta_corner.tcl 2>@1} output]

    # Show the sta log without lines that hold an equals sign, which signoff would read as figures
    foreach line [split $output \n] {
        if {[string first = $line] < 0} {
            puts $line
        }
    }
    if {$failed} {
        fail "sta stopped at the $corner corner"
    }
    foreach check {setup hold} {
        if {![regexp -line "^slack $check (\\S+)\$" $output -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "sta gave no $check slack at the $corner corner"
        }
        dict set slacks $corner $check $slack
    }
}

# Figures
puts "violations = [expr {$drc_errors + $antenna_nets}]"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slacks $corner $check]]
    }
}

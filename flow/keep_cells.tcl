# Keep the hand-placed cells

# Read the kept list of the synthesis
set kept_path $::env(JARCAP_KEPT_CELLS)
if {![file exists $kept_path]} {
    error "keep_cells: no kept list $kept_path"
}
set channel [open $kept_path r]
set kept_lines [split [string trim [read $channel]] \n]
close $channel

# Connect the supplies to the platform's VDD and VSS first, because global_connect
# skips dont_touch instances
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

# Make every kept instance dont_touch
# Yosys's keep attribute does not reach OpenROAD. A kept instance that is
# missing or has another cell type stops the run. OpenDB holds the brackets of
# flattened names escaped.
set block [ord::get_db_block]
set kept 0
foreach line $kept_lines {
    lassign $line name type
    set instance [$block findInst [string map {[ \\[ ] \\]} $name]]
    if {$instance eq "NULL"} {
        error "keep_cells: kept instance $name is not in the netlist"
    }
    set master [[$instance getMaster] getName]
    if {$master ne $type} {
        error "keep_cells: kept instance $name is $master, not $type"
    }
    $instance setDoNotTouch 1
    incr kept
}
puts "keep_cells: $kept instances are dont_touch"

# Jarcap routed timing at one corner

foreach name {JARCAP_LIBERTY JARCAP_NETLIST JARCAP_SDC JARCAP_SPEF} {
    if {![info exists ::env($name)]} {
        puts "sta_corner: $name is not set"
        exit 1
    }
}

# Load the routed design with its parasitics
if {[catch {
    read_liberty $::env(JARCAP_LIBERTY)
    read_verilog $::env(JARCAP_NETLIST)
    link_design jarcap_seq
    read_sdc $::env(JARCAP_SDC)
    read_spef $::env(JARCAP_SPEF)
} message]} {
    puts "sta_corner: $message"
    exit 1
}

# Show the worst paths of each check
report_checks -path_delay min_max -group_path_count 2 -format summary

# Report the worst slacks
puts "slack setup [worst_slack -max]"
puts "slack hold [worst_slack -min]"

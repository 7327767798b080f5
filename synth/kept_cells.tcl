# Kept cells of a Yosys netlist

package require json

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh synth/kept_cells.tcl NETLIST.json OUT.kept"
    exit 1
}
lassign $argv json_path out_path

proc fail {text} {
    puts stderr "kept_cells: $text"
    exit 1
}

set channel [open $json_path r]
set design [json::json2dict [read $channel]]
close $channel

# Pick the top module
set top ""
dict for {name module} [dict get $design modules] {
    if {[dict exists $module attributes top]} {
        set top $name
    }
}
if {$top eq ""} {
    fail "no top module in $json_path"
}

# List every cell that carries keep, one "instance type" pair a line
set lines {}
dict for {name cell} [dict get $design modules $top cells] {
    if {![dict exists $cell attributes keep]} {
        continue
    }
    if {[regexp {\s} $name] || [string index $name 0] eq "\$"} {
        fail "kept cell \"$name\" has no usable instance name"
    }
    lappend lines "$name [dict get $cell type]"
}
if {[llength $lines] == 0} {
    fail "no kept cell in $json_path"
}

set channel [open $out_path w]
puts $channel [join [lsort $lines] \n]
close $channel
puts "kept_cells: wrote [llength $lines] kept instances to $out_path"

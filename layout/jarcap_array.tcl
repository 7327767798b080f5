# Jarcap capacitor array layout

# Set the grid (um); the capm of a unit must clear its neighbours' metal3 by 1.34 um (capm.11)
set pitch_x 5.1
set pitch_y 3.6
set columns 18
set rows 34

# Set the unit's own geometry, relative to its origin, as the kit generator draws a 2 x 2 um unit
set plate_half_x 1.93
set plate_half_y 1.2
set pad_left 1.43
set top_left -1.535
set top_right 0.075

# Set the wiring geometry
set strap_left -1.235
set strap_right -0.225
set link_half 0.2
set track_pitch 0.42

# Spread a row's few tracks as far apart as the plates allow, because tracks at the least pitch couple each bit to F
set track_span 1.8
set track_half 0.14
set via_left 0.6
set spine_left -3.6
set spine_right -2.6
set bus_width 0.4
set bus_pitch 0.8
set bus_first [expr {($columns - 1) * $pitch_x + $plate_half_x + 0.6}]
set bus_nets {F BT B7 B6 B5 B4 B3 B2 B1 B0}

# List the bit of each row pair, outermost pair first; the centre pair holds B3 to B0 and BT
set pair_bits {B7 B6 B7 B5 B7 B6 B7 B4 B7 B6 B7 B5 B7 B6 B7 small}
set centre_row_sites {B3 - B3 - B2 - B0 - B1 - B2 - B3 - B3 -}

# Name the net on a grid site; core row k and column j count from the lower left core unit
proc site_net {row column} {
    global rows columns pair_bits centre_row_sites
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
        return VSS
    }
    set k [expr {$row - 1}]
    set j [expr {$column - 1}]
    if {($k + $j) % 2 == 0} {
        return F
    }
    set pair [expr {min($k, 31 - $k)}]
    set bit [lindex $pair_bits $pair]
    if {$bit ne "small"} {
        return $bit
    }

    # Mirror the upper centre row through the array's centre, with BT in place of B0
    if {$k == 15} {
        return [lindex $centre_row_sites $j]
    }
    set net [lindex $centre_row_sites [expr {15 - $j}]]
    return [expr {$net eq "B0" ? "BT" : $net}]
}

# Paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw one unit with the kit generator
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]

# Open the top cell
load jarcap_array -silent
units microns
snap internal

# Place every unit as its own instance
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        box values 0 0 0 0
        getcell $unit child 0 0 parent [expr {$column * $pitch_x}]um [expr {$row * $pitch_y}]um
        identify u_${row}_${column}
    }
}
select clear

# Join every top plate of the core on metal4 columns
set mesh_bottom [expr {0.5 * $pitch_y - $link_half}]
set mesh_top [expr {($rows - 1.5) * $pitch_y + $link_half}]
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    paint_rect m4 [expr {$x + $strap_left}] $mesh_bottom [expr {$x + $strap_right}] $mesh_top
}

# Link the columns in every row gap, so that each core unit's pads see the same metal4 of S
set link_right [expr {($columns - 1) * $pitch_x + $top_left - 0.3}]
for {set gap 0} {$gap < $rows - 1} {incr gap} {
    set y [expr {($gap + 0.5) * $pitch_y}]
    paint_rect m4 $spine_left [expr {$y - $link_half}] $link_right [expr {$y + $link_half}]
}

# Draw the S spine left of the dummy ring
paint_rect m4 $spine_left $mesh_bottom $spine_right $mesh_top

# Tie each dummy's top plate to its own bottom-plate pad
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[site_net $row $column] ne "VSS"} {
            continue
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        paint_rect m4 [expr {$x + $top_right - 0.1}] [expr {$y - 0.4}] [expr {$x + $pad_left + 0.2}] [expr {$y + 0.4}]
    }
}

# Join the dummy plates around the ring on metal3
set last_column [expr {$columns - 1}]
set last_row [expr {$rows - 1}]
for {set column 0} {$column < $last_column} {incr column} {
    set x [expr {$column * $pitch_x}]
    foreach row [list 0 $last_row] {
        set y [expr {$row * $pitch_y}]
        paint_rect m3 [expr {$x + $plate_half_x - 0.1}] [expr {$y - 0.3}] [expr {$x + $pitch_x - $plate_half_x + 0.1}] [expr {$y + 0.3}]
    }
}
for {set row 0} {$row < $last_row} {incr row} {
    set y [expr {$row * $pitch_y}]
    set x [expr {$last_column * $pitch_x}]
    paint_rect m3 [expr {-$plate_half_x}] [expr {$y + $plate_half_y - 0.1}] [expr {-$plate_half_x + 0.6}] [expr {$y + $pitch_y - $plate_half_y + 0.1}]
    paint_rect m3 [expr {$x + $plate_half_x - 0.6}] [expr {$y + $plate_half_y - 0.1}] [expr {$x + $plate_half_x}] [expr {$y + $pitch_y - $plate_half_y + 0.1}]
}

# Tie the substrate to VSS with a tap strip under the bottom dummy row
set strip_left [expr {-$plate_half_x}]
set strip_right [expr {$last_column * $pitch_x + $plate_half_x}]
paint_rect psd $strip_left -4.0 $strip_right -2.4
paint_rect psc [expr {$strip_left + 0.2}] -3.8 [expr {$strip_right - 0.2}] -3.5
paint_rect li $strip_left -3.9 $strip_right -2.5
paint_rect mcon [expr {$strip_left + 0.2}] -3.0 [expr {$strip_right - 0.2}] -2.7
paint_rect m1 $strip_left -3.1 $strip_right -2.5
paint_rect via1 [expr {$strip_left + 0.2}] -3.0 [expr {$strip_right - 0.2}] -2.7
paint_rect m2 $strip_left -3.1 $strip_right -2.5
for {set column 0} {$column <= $last_column} {incr column} {
    set x [expr {$column * $pitch_x + $via_left}]
    paint_rect m2 $x -3.1 [expr {$x + 0.28}] [expr {$track_half + 0.1}]
    paint_rect via2 $x -$track_half [expr {$x + 0.28}] $track_half
}

# Run each row's bottom-plate tracks on metal2 under the plates, out to the buses on the right
set bus_bottom {}
for {set row 1} {$row < $last_row} {incr row} {
    set y [expr {$row * $pitch_y}]

    # Find the nets of this row and their leftmost units
    set nets {}
    for {set column 1} {$column < $last_column} {incr column} {
        set net [site_net $row $column]
        if {![dict exists $nets $net]} {
            dict set nets $net $column
        }
    }
    set count [dict size $nets]

    # Drop each unit's plate to its track and run the track to its bus
    set slot 0
    foreach net [lsort -command {apply {{a b} {expr {[lsearch $::bus_nets $a] - [lsearch $::bus_nets $b]}}}} [dict keys $nets]] {
        set pitch [expr {$count > 1 ? max($track_pitch, $track_span / ($count - 1)) : 0}]
        set track_y [expr {$y + ($slot - ($count - 1) / 2.0) * $pitch}]
        set bus_x [expr {$bus_first + [lsearch $bus_nets $net] * $bus_pitch}]
        set start_x [expr {[dict get $nets $net] * $pitch_x + $via_left - 0.1}]
        paint_rect m2 $start_x [expr {$track_y - $track_half}] [expr {$bus_x + $bus_width}] [expr {$track_y + $track_half}]
        for {set column 1} {$column < $last_column} {incr column} {
            if {[site_net $row $column] eq $net} {
                set x [expr {$column * $pitch_x + $via_left}]
                paint_rect via2 $x [expr {$track_y - $track_half}] [expr {$x + 0.28}] [expr {$track_y + $track_half}]
            }
        }
        paint_rect via2 [expr {$bus_x + 0.06}] [expr {$track_y - $track_half}] [expr {$bus_x + 0.34}] [expr {$track_y + $track_half}]
        if {![dict exists $bus_bottom $net] || $track_y < [dict get $bus_bottom $net]} {
            dict set bus_bottom $net $track_y
        }
        incr slot
    }
}

# Draw the metal3 buses and label them at their upper ends
set bus_top [expr {$last_row * $pitch_y + $plate_half_y}]
foreach net $bus_nets {
    set bus_x [expr {$bus_first + [lsearch $bus_nets $net] * $bus_pitch}]
    paint_rect m3 $bus_x [expr {[dict get $bus_bottom $net] - 0.3}] [expr {$bus_x + $bus_width}] $bus_top
    box values ${bus_x}um [expr {$bus_top - 0.4}]um [expr {$bus_x + $bus_width}]um ${bus_top}um
    label $net n m3
}

# Label S on its spine and VSS on the ring
box values ${spine_left}um [expr {$mesh_top - 1}]um ${spine_right}um ${mesh_top}um
label S n m4
box values [expr {-$plate_half_x}]um [expr {$plate_half_y + 0.5}]um [expr {-$plate_half_x + 0.6}]um [expr {$plate_half_y + 1}]um
label VSS n m3

# Write the GDS
file mkdir build/gds
gds write build/gds/jarcap_array.gds
quit -noprompt

# Jarcap switches layout

# Set the switch row's channel geometry (um); the device row is centred on y = 0
set lane_pitch 0.7
set track_pitch 0.7
set top_first 3.6
set bottom_first -3.6
set top_edge 7.2
set device_gap 2.7
set well_gap 1.0

# Set the ramp array grid; the ramp nets' tracks and buses are spread wide, because every fF on a ramp
# net is charge that the bit's plate gives up in a step when its SELN switch closes, and S dips with it
set unit_pitch 3.0
set columns 16
set array_track_pitch 1.2
set bus_pitch 1.4
set array_top -19.0

# Set the bias geometry: decap pitch, serpentine fingers and pitch
set decap_pitch_x 11.6
set decap_pitch_y 11.74
set snake_fingers 12
set snake_length 40.23
set snake_pitch 11.0

# Paint one rectangle in um, snapped to the 5 nm grid
proc paint_rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box values {*}$coords
    paint $layer
}

# Paint a square around a point
proc paint_square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack contacts at a point, from local interconnect or metal1 up
proc mcon_at {x y} {
    paint_square li $x $y 0.125
    paint_square m1 $x $y 0.16
    paint_square mcon $x $y 0.085
}
proc via1_at {x y} {
    paint_square m1 $x $y 0.16
    paint_square m2 $x $y 0.16
    paint_square via1 $x $y 0.13
}
proc via2_at {x y} {
    paint_square m2 $x $y 0.19
    paint_square m3 $x $y 0.19
    paint_square via2 $x $y 0.14
}
proc via3_at {x y} {
    paint_square m3 $x $y 0.2
    paint_square m4 $x $y 0.25
    paint_square via3 $x $y 0.16
}

# Draw a horizontal or vertical wire of a given width between two points
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        paint_rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Place a generated cell with its origin at a point
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Label a net on a rectangle of metal
proc label_net {net layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net n $layer
}

# List the switch row: device, type, w, l, drain, gate, source, body
set cf_devices {
    reset nfet 2.2 0.15 S PH1E OUT VSS
    pd_out nfet 0.42 0.15 OUT PD VCM VSS
    cf_vcm nfet 2 0.15 F PH1 VCM VSS
    cf_out_n nfet_lvt 4 0.15 F PH2 OUT VSS
    ph2_inv_p pfet 0.42 0.15 ph2_b PH2 VDD VDD
    ph2_inv_n nfet 0.42 0.15 ph2_b PH2 VSS VSS
    cf_out_p_1 pfet_lvt 4 0.35 F ph2_b OUT OUT
    cf_out_p_2 pfet_lvt 4 0.35 F ph2_b OUT OUT
    cf_out_p_3 pfet_lvt 4 0.35 F ph2_b OUT OUT
    cf_out_p_4 pfet_lvt 4 0.35 F ph2_b OUT OUT
}

# List each bit's widths: SELN switch, SELP NMOS, SELP PMOS fingers
set bit_widths {
    7 2 1 {4 4}
    6 1 0.5 {4}
    5 0.5 0.42 {2}
    4 0.42 0.42 {1}
    3 0.42 0.42 {0.5}
    2 0.42 0.42 {0.42}
    1 0.42 0.42 {0.42}
    0 0.42 0.42 {0.42}
}
set row_devices $cf_devices
foreach {bit switch_w selp_n_w selp_p_widths} $bit_widths {
    lappend row_devices n${bit}_switch nfet $switch_w 0.15 B$bit SELN$bit ramp$bit VSS
    lappend row_devices p${bit}_tg_n nfet $selp_n_w 0.15 B$bit SELP$bit VREFP VSS
    lappend row_devices p${bit}_inv_n nfet 0.42 0.15 selp${bit}_b SELP$bit VSS VSS
    lappend row_devices p${bit}_inv_p pfet 0.42 0.15 selp${bit}_b SELP$bit VDD VDD
    set finger 0
    foreach width $selp_p_widths {
        incr finger
        lappend row_devices p${bit}_tg_p_$finger pfet $width 0.15 B$bit selp${bit}_b VREFP VDD
    }
}

# Assign each net its channel track, above by index and below by offset (um); gates that feed one
# device run straight to the top edge
set top_track {OUT 0 F 1 VCM 2 PH2 3 ph2_b 4}
set bottom_track {VSS 0 VDD 0.7 VREFP 1.4}
foreach {bit switch_w selp_n_w selp_p_widths} $bit_widths {
    dict set top_track B$bit 0
    dict set top_track selp${bit}_b 1
    dict set top_track SELP$bit 2
    dict set bottom_track ramp$bit [expr {2.8 + (7 - $bit) * $bus_pitch}]
}
set port_nets {VDD VSS VREFP VREFN VCM S F OUT B7 B6 B5 B4 B3 B2 B1 B0 PH1E PH1 PH2
    SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0 SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD}

# Generate every device once with the kit generators
set device_names {
    nfet sky130_fd_pr__nfet_01v8 nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8 pfet_lvt sky130_fd_pr__pfet_01v8_lvt
}
proc generate {type w l args} {
    global generated device_names
    set key [list $type $w $l {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::[dict get $device_names $type] w $w l $l nf 1 {*}$args]
    }
    return $generated($key)
}
foreach {name type w l drain gate source body} $row_devices {
    generate $type $w $l guard 1
}
set unit_cell [generate nfet 1 2 guard 0 botc 0]
set decap_cell [generate nfet 10 10 guard 1]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
set snake_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $snake_length nx $snake_fingers snake 1 guard 0]
puts "jarcap_switches: generated [array size generated] MOS cells"

# Open the top cell
load jarcap_switches -silent
units microns
snap internal

# Find the y of a net's track, or the top edge for a lone gate
proc track_y {net} {
    global top_track bottom_track top_first bottom_first track_pitch top_edge
    if {[dict exists $top_track $net]} {
        return [expr {$top_first + [dict get $top_track $net] * $track_pitch}]
    }
    if {[dict exists $bottom_track $net]} {
        return [expr {$bottom_first - [dict get $bottom_track $net]}]
    }
    return $top_edge
}

# Run a lane on metal3 from a point to its net's track and note it for the trunks
proc lane {net x y} {
    global lanes top_edge
    set end [track_y $net]
    wire m3 $x $y $x $end 0.3
    if {$end != $top_edge} {
        via2_at $x $end
    }
    dict lappend lanes $net $x
}

# Draw one switch device: its pins, stubs, lanes and guard ring tie
set lanes {}
set row_x 2.0
set previous_l 0
set previous_well ""
set wells {}
set previous_name ""
foreach {name type w l drain gate source body} $row_devices {
    set p_type [string match pfet* $type]
    set well [expr {$p_type ? $body : "sub"}]
    if {$previous_l > 0} {
        set row_x [expr {$row_x + $previous_l / 2.0 + $l / 2.0 + $device_gap}]
        if {$well ne $previous_well} {
            set row_x [expr {$row_x + $well_gap}]
        }
        if {$previous_name eq "reset"} {
            set row_x [expr {$row_x + $lane_pitch}]
        }
    }
    set previous_name $name
    set x $row_x
    if {$name eq "n7_switch"} {
        set slice_start [expr {$x - $l / 2.0 - 0.65 - $lane_pitch}]
    }
    set previous_l $l
    set previous_well $well
    place [generate $type $w $l guard 1] $x 0
    set drain_pin [expr {$x - $l / 2.0 - 0.19}]
    set source_pin [expr {$x + $l / 2.0 + 0.19}]
    set drain_lane [expr {$x - $l / 2.0 - 0.65}]
    set source_lane [expr {$x + $l / 2.0 + 0.65}]
    set gate_lane [expr {$drain_lane - $lane_pitch}]

    # Run the reset switch's gate lane beyond OUT, because a PH1E lane beside S puts its falling edge onto C_F
    if {$name eq "reset"} {
        set gate_lane [expr {$source_lane + $lane_pitch}]
    }
    set gate_y [expr {$w / 2.0 + ($p_type ? 0.395 : 0.35)}]
    set ring_y [expr {$w / 2.0 + ($p_type ? 0.83 : 0.785)}]

    # Widen the gate contacts, the upper one for its via and the lower one to its least area
    set contact_y [expr {$w / 2.0 + ($p_type ? 0.205 : 0.16)}]
    paint_rect m1 [expr {$x - 0.16}] $contact_y [expr {$x + 0.16}] [expr {$gate_y + 0.16}]
    paint_rect m1 [expr {$x - 0.19}] [expr {-$contact_y - 0.23}] [expr {$x + 0.19}] -$contact_y
    foreach {net pin lane_x pin_y} [list $drain $drain_pin $drain_lane 0 $source $source_pin $source_lane 0 $gate $x $gate_lane $gate_y] {
        via1_at $pin $pin_y
        wire m2 $pin $pin_y $lane_x $pin_y 0.38
        via2_at $lane_x $pin_y
        lane $net $lane_x $pin_y
    }

    # Tie the guard ring: a well on OUT joins the source lane at its top side, the rest drop to their rails
    if {$body eq "OUT"} {
        mcon_at $source_lane $ring_y
        via1_at $source_lane $ring_y
        via2_at $source_lane $ring_y
    } else {
        mcon_at $x -$ring_y
        via1_at $x -$ring_y
        via2_at $x -$ring_y
        lane $body $x -$ring_y
    }
    if {$p_type} {
        lappend wells [list $body $x [expr {$l / 2.0 + 0.98}] [expr {$w / 2.0 + 1.095}]]
    } else {
        lappend wells [list sub]
    }
}
set row_end [expr {$row_x + 2.0}]
puts "jarcap_switches: placed [expr {[llength $row_devices] / 8}] switch devices up to x = [format %.2f $row_end] um"

# Join neighbouring wells of the same net, because the kit draws one well a device
for {set index 1} {$index < [llength $wells]} {incr index} {
    set left [lindex $wells [expr {$index - 1}]]
    set right [lindex $wells $index]
    if {[llength $left] == 4 && [llength $right] == 4 && [lindex $left 0] eq [lindex $right 0]} {
        lassign $left net x1 half_x1 half_y1
        lassign $right net x2 half_x2 half_y2
        set half_y [expr {min($half_y1, $half_y2)}]
        paint_rect nwell $x1 -$half_y $x2 $half_y
    }
}

# Place the ramp array so that its buses end just left of the first bit slice
set last_column [expr {$columns - 1}]
set array_left [expr {$slice_start - 1.0 - ($last_column * $unit_pitch + 3.3 + 8 * $bus_pitch)}]
set last_x [expr {$array_left + $last_column * $unit_pitch}]
set spine_x [expr {$last_x + 1.95}]
set frame_left [expr {$array_left - 2.5}]
set frame_right [expr {$last_x + 2.85}]
set bus_nets {ramp7 ramp6 ramp5 ramp4 ramp3 ramp2 ramp1 ramp0 VREFN}
foreach net $bus_nets {
    dict set bus_x $net [expr {$last_x + 3.3 + [lsearch $bus_nets $net] * $bus_pitch}]
}

# Fill the rows by bit, mirrored about the centre row that holds the diode (D) and the small bits;
# a row of one or two bits keeps its ramp tracks few and short
set row_plan {
    - 7 7 7 7 7 7 7 7 7 7 7 7 7 7 -
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    7 7 6 6 6 6 6 6 6 6 6 6 6 6 6 7
    6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6
    6 6 5 5 5 5 5 5 5 5 5 5 5 5 6 6
    5 5 4 4 4 4 3 3 3 4 4 4 4 5 5 5
    3 3 2 2 1 1 0 D D 0 1 2 2 2 3 3
    5 5 5 4 4 4 4 3 3 4 4 4 4 4 5 5
    6 6 6 5 5 5 5 5 5 5 5 5 5 5 6 6
    6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6
    7 7 6 6 6 6 6 6 6 6 6 6 6 6 7 7
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
    - 7 7 7 7 7 7 7 7 7 7 7 7 7 7 -
}
set rows [expr {[llength $row_plan] / $columns}]
set site_net {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set site [lindex $row_plan [expr {$row * $columns + $column}]]
        if {$site eq "D"} {
            dict set site_net $row,$column vb
        } elseif {$site ne "-"} {
            dict set site_net $row,$column ramp$site
        }
    }
}

# Find each row's nets in track order and stack the rows down from the top
set row_y {}
set y $array_top
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set nets {}
    for {set column 0} {$column < $columns} {incr column} {
        if {[dict exists $site_net $row,$column]} {
            lappend nets [dict get $site_net $row,$column]
        }
    }
    set ordered [list VREFN]
    foreach net [list vb {*}$bus_nets] {
        if {$net in $nets} {
            lappend ordered $net
        }
    }
    dict set row_nets $row $ordered
    dict set row_y $row $y
    set below [expr {2.31 + $array_track_pitch * ([llength $ordered] - 2)}]
    set y [expr {$y - $below - 1.085}]
}
set array_bottom [expr {$y + 1.085 - 0.1}]

# Find a track in a row: VREFN runs above the units, so that it crosses no ramp bar, and the rest below
proc track_in_row {uy nets net} {
    global array_track_pitch
    if {$net eq "VREFN"} {
        return [expr {$uy + 1.1}]
    }
    return [expr {$uy - 0.75 - $array_track_pitch * ([lsearch $nets $net] - 1)}]
}

# Draw each row: units, gate strip, tracks, bar extensions and tap strip
set bus_low {}
set bus_high {}
for {set row 0} {$row < $rows} {incr row} {
    set uy [dict get $row_y $row]
    set nets [dict get $row_nets $row]
    paint_rect m1 [expr {$array_left - 0.98}] [expr {$uy + 0.505}] [expr {$spine_x + 0.2}] [expr {$uy + 0.735}]
    set first {}
    for {set column 0} {$column < $columns} {incr column} {
        if {![dict exists $site_net $row,$column]} {
            continue
        }
        set ux [expr {$array_left + $column * $unit_pitch}]
        place $unit_cell $ux $uy
        set net [dict get $site_net $row,$column]

        # Mirror every other unit, so that the ramp bars of neighbours face each other and not VREFN
        set side [expr {$column % 2 == 0 ? -1 : 1}]
        foreach {bar_net bar_side} [list $net $side VREFN [expr {-$side}]] {
            set pin_x [expr {$ux + $bar_side * 1.19}]
            if {$bar_net eq "VREFN"} {
                via1_at $pin_x [expr {$uy - 0.1}]
                wire m2 $pin_x [expr {$uy - 0.1}] $pin_x [track_in_row $uy $nets VREFN] 0.32
            } else {
                set pin_y [track_in_row $uy $nets $bar_net]
                paint_rect m1 [expr {$pin_x - 0.16}] [expr {$pin_y - 0.16}] [expr {$pin_x + 0.16}] $uy
                via1_at $pin_x $pin_y
            }
            if {![dict exists $first $bar_net] || $pin_x < [dict get $first $bar_net]} {
                dict set first $bar_net $pin_x
            }
        }
    }
    foreach net $nets {
        set track [track_in_row $uy $nets $net]
        if {$net eq "vb"} {
            set end $spine_x
            via1_at $spine_x $track
        } else {
            set end [dict get $bus_x $net]
            via2_at $end $track
            if {![dict exists $bus_low $net] || $track < [dict get $bus_low $net]} {
                dict set bus_low $net $track
            }
            if {![dict exists $bus_high $net] || $track > [dict get $bus_high $net]} {
                dict set bus_high $net $track
            }
        }
        paint_rect m2 [expr {[dict get $first $net] - 0.16}] [expr {$track - 0.16}] [expr {$end + 0.19}] [expr {$track + 0.16}]
    }
    set tap_top [expr {$uy - 1.71 - $array_track_pitch * ([llength $nets] - 2)}]
    paint_rect psd $frame_left [expr {$tap_top - 0.6}] $frame_right $tap_top
    paint_rect li $frame_left [expr {$tap_top - 0.45}] $frame_right [expr {$tap_top - 0.15}]
    paint_rect psc [expr {$frame_left + 0.2}] [expr {$tap_top - 0.385}] [expr {$frame_right - 0.2}] [expr {$tap_top - 0.215}]
}
set top_uy [dict get $row_y [expr {$rows - 1}]]
puts "jarcap_switches: drew the ramp array from x = [format %.2f $frame_left] um, y = [format %.2f $array_bottom] to $array_top um"

# Join the rows' gate strips on the vb spine and their taps on a frame of local interconnect
paint_rect m1 [expr {$spine_x - 0.2}] [expr {[dict get $row_y 0] + 0.505}] [expr {$spine_x + 0.2}] [expr {$top_uy + 0.735}]
paint_rect li $frame_left [expr {$array_bottom}] [expr {$frame_left + 0.4}] [expr {$top_uy + 0.8}]
paint_rect li [expr {$frame_right - 0.4}] [expr {$array_bottom}] $frame_right [expr {$top_uy + 0.8}]

# Tie the frame to the VSS rail at its upper left corner
set tie_x [expr {$frame_left + 0.2}]
set tie_y [expr {$top_uy + 0.6}]
mcon_at $tie_x $tie_y
via1_at $tie_x $tie_y
via2_at $tie_x $tie_y
lane VSS $tie_x $tie_y

# Run each bus up to its rail in the switch row's bottom channel
foreach net [lrange $bus_nets 0 end-1] {
    set x [dict get $bus_x $net]
    wire m3 $x [dict get $bus_low $net] $x [track_y $net] 0.3
    via2_at $x [track_y $net]
    dict lappend lanes $net $x
}
set vrefn_x [dict get $bus_x VREFN]
wire m3 $vrefn_x [dict get $bus_low VREFN] $vrefn_x [dict get $bus_high VREFN] 0.4

# Shield the array with metal4 on VREFN
paint_rect m4 $frame_left $array_bottom [expr {$spine_x + 0.3}] [expr {$top_uy + 1.2}]
set finger_y [expr {([dict get $bus_low VREFN] + [dict get $bus_high VREFN]) / 2.0}]
wire m4 $spine_x $finger_y $vrefn_x $finger_y 0.5
via3_at $vrefn_x $finger_y

# Place the gate decap of vb in two rows, its rings abutting, with the MIM over its middle
set bias_left [expr {$vrefn_x + 3.0}]
set bias_top [expr {$array_top - 0.2}]
set decap_rows [list [expr {$bias_top - 5.87 - $decap_pitch_y}] [expr {$bias_top - 5.87}]]
set vb_strap_x [expr {$bias_left - 1.3}]
set vrefn_strap_x [expr {$bias_left - 0.2}]
foreach yc $decap_rows {
    for {set column 0} {$column < 5} {incr column} {
        set xc [expr {$bias_left + 5.8 + $column * $decap_pitch_x}]
        place $decap_cell $xc $yc
        via1_at [expr {$xc - 5.19}] $yc
        via1_at [expr {$xc + 5.19}] $yc
        paint_rect m1 [expr {$xc - 0.16}] [expr {$yc + 5.16}] [expr {$xc + 0.16}] [expr {$yc + 5.48}]
        via1_at $xc [expr {$yc + 5.32}]
    }
    paint_rect m2 [expr {$vrefn_strap_x - 0.19}] [expr {$yc - 0.16}] [expr {$xc + 5.35}] [expr {$yc + 0.16}]
    via2_at $vrefn_strap_x $yc
    paint_rect m2 [expr {$vb_strap_x - 0.16}] [expr {$yc + 5.16}] [expr {$xc + 0.16}] [expr {$yc + 5.48}]
    via1_at $vb_strap_x [expr {$yc + 5.32}]
}
set cap_x [expr {$bias_left + 29.73}]
set cap_y [expr {([lindex $decap_rows 0] + [lindex $decap_rows 1]) / 2.0}]
place $cap_cell $cap_x $cap_y

# Join VREFN: decap rows, MIM bottom plate and the array's bus
wire m3 $vrefn_strap_x [lindex $decap_rows 0] $vrefn_strap_x [lindex $decap_rows 1] 0.4
wire m3 $vrefn_strap_x $cap_y [expr {$cap_x - 7.9}] $cap_y 0.6
wire m3 $vrefn_x [lindex $decap_rows 0] $vrefn_strap_x [lindex $decap_rows 0] 0.4

# Bring the MIM top plate up to the upper vb line
set escape_x [expr {$cap_x - 1.5}]
set vb_line_y [expr {[lindex $decap_rows 1] + 5.32}]
wire m4 $escape_x [expr {$cap_y + 6.8}] $escape_x $vb_line_y 1.0
via3_at $escape_x $vb_line_y
via2_at $escape_x $vb_line_y
paint_square m3 $escape_x $vb_line_y 0.25

# Tie the decap rings to the array's tap frame
set ring_bottom [expr {[lindex $decap_rows 0] - 5.87}]
paint_rect li [expr {$frame_right - 0.4}] $ring_bottom [expr {$bias_left + 5.8}] [expr {$ring_bottom + 0.17}]

# Place the bias string's serpentines right of the decap, joined at their lower ends
set snake_y [expr {$bias_top - 20.2}]
set terminal_y [expr {$snake_y - 19.5}]
set snake_first [expr {$bias_left + 61.0 + 4.74}]
for {set index 0} {$index < 8} {incr index} {
    set xs [expr {$snake_first + $index * $snake_pitch}]
    place $snake_cell $xs $snake_y
    if {$index < 7} {
        paint_rect li [expr {$xs + 4.39}] [expr {$snake_y - 20.115}] [expr {$xs + $snake_pitch - 4.39}] [expr {$snake_y - 19.6}]
    }
}

# Feed the string's last serpentine from the VDD rail
set vdd_x [expr {max($xs + 6.0, $row_end + 1.0)}]
mcon_at [expr {$xs + 4.565}] $terminal_y
wire m1 [expr {$xs + 4.565}] $terminal_y $vdd_x $terminal_y 0.32
via1_at $vdd_x $terminal_y
via2_at $vdd_x $terminal_y
lane VDD $vdd_x $terminal_y

# Run vb from the first serpentine along the decap and over to the array's spine
set vb_end_x [expr {$snake_first - 4.565}]
mcon_at $vb_end_x $terminal_y
wire m1 $vb_end_x $terminal_y $vb_strap_x $terminal_y 0.32
set link_y [expr {$top_uy + 0.62}]
wire m1 $vb_strap_x $terminal_y $vb_strap_x $link_y 0.4
wire m1 $spine_x $link_y $vb_strap_x $link_y 0.23
puts "jarcap_switches: drew the bias decap, MIM and string up to x = [format %.2f $vdd_x] um"

# Draw the channel rails and trunks
dict for {net xs} $lanes {
    set y [track_y $net]
    if {$y == $top_edge} {
        continue
    }
    set xs [lsort -real $xs]
    wire m2 [lindex $xs 0] $y [lindex $xs end] $y 0.3
}

# Label the ports: gate lanes at the top edge, top trunks on their first lane run up to the edge
foreach net $port_nets {
    if {![dict exists $lanes $net]} {
        continue
    }
    set x [lindex [dict get $lanes $net] 0]
    set y [track_y $net]
    if {[dict exists $top_track $net]} {
        wire m3 $x $y $x $top_edge 0.3
        set y $top_edge
    }
    if {$y == $top_edge} {
        label_net $net m3 [expr {$x - 0.15}] [expr {$top_edge - 0.4}] [expr {$x + 0.15}] [expr {$top_edge + 0.15}]
    } else {
        set x [lindex [lsort -real [dict get $lanes $net]] 0]
        label_net $net m2 $x [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
    }
}
label_net VREFN m3 [expr {$vrefn_x - 0.15}] [dict get $bus_low VREFN] [expr {$vrefn_x + 0.15}] [expr {[dict get $bus_low VREFN] + 0.4}]
label_net vb m1 [expr {$spine_x - 0.2}] [expr {$link_y - 0.5}] [expr {$spine_x + 0.2}] [expr {$link_y - 0.1}]

# Write the GDS
select top cell
set bbox [box values]
puts "jarcap_switches: cell size [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/gds
gds write build/gds/jarcap_switches.gds
quit -noprompt

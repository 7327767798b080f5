# Jarcap bias reference layout

# Set the spacing (um)
set device_gap 1.0
set track_pitch 0.5
set track_margin 0.5
set band 1.0
set trunk_pitch 1.0
set trunk_first 28.5
set ring_left 42.0
set row_left 45.0

# List the trunks, left to right; the resistor nets come first because their straps arrive from the left
set trunk_nets {VSS VN NR VDD VP VC N1S N2S OC SU PD_B PD IBIAS}

# Round to the 5 nm grid
proc grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

# Paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Draw a via1 or a via2 with its metal enclosures
proc via1_at {x y} {
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    paint_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generate each device size once
set cells {}
proc device_cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 topc 1 botc 0]
    }
    return [dict get $cells $key]
}

# Place one MOS device by its diffusion's lower left corner and note its stripes and gate pads
# The generator centres the device on its origin with the gate contacts on top, so the diffusion sits
# 0.155 um (nfet) or 0.18 um (pfet) below centre, and the gate pads 0.16 um (0.205 um) above it.
proc mos {name type w l nf x base} {
    global devices
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set shift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
    set pad [expr {[string match nfet* $type] ? 0.16 : 0.205}]
    set top [expr {$base + $w}]
    box values 0 0 0 0
    getcell [device_cell $type $w $l $nf] child 0 0 parent \
        [grid [expr {$x + $width / 2}]]um [grid [expr {$base + $w / 2.0 + $shift}]]um
    identify $name
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
    }
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    dict set devices $name [dict create stripes $stripes gates $gates base $base top $top \
        pad_low [expr {$top + $pad}] pad_high [expr {$top + $pad + 0.23}] half $half]
    return [expr {$x + $width}]
}

# Look up one figure of a placed device
proc dev {name key} {
    global devices
    return [dict get $devices $name $key]
}
proc stripe {name k} {
    return [lindex [dev $name stripes] $k]
}

# Name the tracks of a channel from the bottom up
proc channel {name first nets} {
    global tracks track_pitch
    set y $first
    foreach net $nets {
        dict set tracks $name $net y $y
        dict set tracks $name $net xs {}
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}
proc track_y {name net} {
    global tracks
    return [dict get $tracks $name $net y]
}
proc touch {name net x} {
    global tracks
    dict with tracks $name $net {
        lappend xs $x
    }
    via1_at $x [track_y $name $net]
}

# Drop a diffusion stripe to a track below it
proc sd_track {name k net channel} {
    set x [stripe $name $k]
    set y [track_y $channel $net]
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {[dev $name base] + 0.2}]
    touch $channel $net $x
}

# Drop a diffusion stripe onto a metal1 bar or ring below it
proc sd_drop {name k bottom} {
    set x [stripe $name $k]
    paint_rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {[dev $name base] + 0.2}]
}

# Join a device's gate pads and raise them to a track above
proc gate_bar {name} {
    set gates [dev $name gates]
    set half [dev $name half]
    paint_rect m1 [expr {[lindex $gates 0] - $half}] [dev $name pad_low] \
        [expr {[lindex $gates end] + $half}] [dev $name pad_high]
}
proc gate_track {name net channel} {
    gate_bar $name
    set gates [dev $name gates]
    set x [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    set y [track_y $channel $net]
    paint_rect m1 [expr {$x - 0.13}] [dev $name pad_low] [expr {$x + 0.13}] [expr {$y + 0.2}]
    touch $channel $net $x
}

# Join two neighbouring stripes under their devices
proc jumper {left right y} {
    set x1 [stripe {*}$left]
    set x2 [stripe {*}$right]
    set base [dev [lindex $left 0] base]
    foreach x [list $x1 $x2] {
        paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$base + 0.2}]
    }
    paint_rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}

# Draw one side of a tap ring; contacts stop short of the corners
proc ring_side {diffusion contact x1 y1 x2 y2} {
    global band
    paint_rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        paint_rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        paint_rect m1 $x1 [expr {$y1 + 0.54}] $x2 [expr {$y1 + 0.83}]
        paint_rect $contact [expr {$x1 + 0.3}] [expr {$y1 + 0.15}] [expr {$x2 - 0.3}] [expr {$y1 + 0.32}]
        paint_rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.6}] [expr {$x2 - 0.3}] [expr {$y1 + 0.77}]
    } else {
        paint_rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        paint_rect m1 [expr {$x1 + 0.54}] $y1 [expr {$x1 + 0.83}] $y2
        paint_rect $contact [expr {$x1 + 0.15}] [expr {$y1 + $band + 0.3}] [expr {$x1 + 0.32}] [expr {$y2 - $band - 0.3}]
        paint_rect mcon [expr {$x1 + 0.6}] [expr {$y1 + $band + 0.3}] [expr {$x1 + 0.77}] [expr {$y2 - $band - 0.3}]
    }
}
proc ring {diffusion contact x1 y1 x2 y2} {
    global band
    ring_side $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $band}]
    ring_side $diffusion $contact $x1 [expr {$y2 - $band}] $x2 $y2
    ring_side $diffusion $contact $x1 $y1 [expr {$x1 + $band}] $y2
    ring_side $diffusion $contact [expr {$x2 - $band}] $y1 $x2 $y2
}

# Find a net's trunk
proc trunk_x {net} {
    global trunk_first trunk_pitch trunk_nets
    return [expr {$trunk_first + [lsearch $trunk_nets $net] * $trunk_pitch}]
}

# Place a row of devices left to right and return its right edge
proc row {x base list} {
    global device_gap
    foreach item $list {
        set x [expr {[mos {*}$item $x $base] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# Stack the NMOS rows and their channels from the bottom of the p-tap ring
# A channel's tracks clear the metal1 above and below by the track margin, and each gate bar lies 0.16 um
# (nfet) or 0.205 um (pfet) above its row's diffusion.
set devices {}
set tracks {}
set c0_top [channel c0 [expr {0.83 + $track_margin}] {NR N2S N1S OC}]
set row1_base [expr {$c0_top + $track_margin}]
set row1_bar [expr {$row1_base + 10 + 0.16}]
set c1_top [channel c1 [expr {$row1_bar + 0.23 + $track_margin}] {VP IBIAS N1S N2S OC VC VSS SU PD_B}]
set row2_base [expr {$c1_top + $track_margin}]
set c2_top [channel c2 [expr {$row2_base + 5 + 0.39 + $track_margin}] {VC VN SU PD}]
set nmos_top [expr {$c2_top + $track_margin + $band}]

# Stack the PMOS rows inside the n-tap ring, 1.27 um above the p-tap ring
set well_bottom [expr {$nmos_top + 1.27}]
set pring_bottom [expr {$well_bottom + 0.3}]
set c3_top [channel c3 [expr {$pring_bottom + $band + $track_margin}] {VN VP VC}]
set row4_base [expr {$c3_top + $track_margin}]
set row4_bar [expr {$row4_base + 10 + 0.205}]
set c4_top [channel c4 [expr {$row4_bar + 0.23 + $track_margin}] {VDD PD_B SU}]

# Leave the pull-up stack's jumpers a strip of their own above channel c4
set row5_base [expr {$c4_top + 0.92}]
set jumper_y [expr {$row5_base - 0.45}]
set c5_top [channel c5 [expr {$row5_base + 0.42 + 0.435 + $track_margin}] {VSS PD PD_B}]
set pring_top [expr {$c5_top + $track_margin + $band}]
set well_top [expr {$pring_top + 0.3}]

# Generate the devices before opening the top cell
foreach size {
    {nfet_01v8 10 4 4} {nfet_01v8 5 1 2} {nfet_01v8 1 4 1} {nfet_01v8 4 1 1} {nfet_01v8 1 1 1}
    {nfet_01v8 0.42 0.15 1} {nfet_01v8 0.42 1 1}
    {pfet_01v8 10 4 2} {pfet_01v8 0.42 8 1} {pfet_01v8 0.42 0.15 1}
} {
    device_cell {*}$size
}

# Draw the two resistors as serpentines with their own tap rings
# Magic extracts a serpentine's length along its bends, so the segment lengths are trimmed until the
# extracted lengths read 1000 um and 42 um.
set shunt [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 45.5 nx 22 snake 1 guard 1]
set sense [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_nd w 1 l 10.845 nx 4 snake 1 guard 1]

# Open the top cell
load jarcap_bias -silent
units microns
snap internal

# Place the NMOS mirror row, Nm2 units about Nm1 (B B A B B) and the output copy No at the end
set row1_right [row $row_left $row1_base {
    {XNm2_1 nfet_01v8 10 4 4} {XNm2_2 nfet_01v8 10 4 4} {XNm1 nfet_01v8 10 4 4}
    {XNm2_3 nfet_01v8 10 4 4} {XNm2_4 nfet_01v8 10 4 4} {XNo nfet_01v8 10 4 4}
}]

# Place the cascodes, start-up and power-down NMOS
set row2_right [row $row_left $row2_base {
    {XNc1 nfet_01v8 5 1 2} {XNc2 nfet_01v8 5 1 2} {XNoc nfet_01v8 5 1 2} {XNcd nfet_01v8 1 4 1}
    {XNsk nfet_01v8 4 1 1} {XNsu nfet_01v8 1 1 1} {XNpd_inv nfet_01v8 0.42 0.15 1}
    {XNpd_vn nfet_01v8 0.42 1 1} {XNpd_su nfet_01v8 0.42 0.15 1}
}]

# Place the PMOS mirror, Pm1 and Pm2 interdigitated (A B A B B A B A) with Pc beside them
set row4_right [row $row_left $row4_base {
    {XPc pfet_01v8 10 4 2} {XPm1_a pfet_01v8 10 4 2} {XPm2_a pfet_01v8 10 4 2}
    {XPm1_b pfet_01v8 10 4 2} {XPm2_b pfet_01v8 10 4 2} {XPm2_c pfet_01v8 10 4 2}
    {XPm1_c pfet_01v8 10 4 2} {XPm2_d pfet_01v8 10 4 2} {XPm1_d pfet_01v8 10 4 2}
}]

# Place the power-down PMOS and the start-up pull-up stack
set row5_right [row $row_left $row5_base {
    {XPpd_vp pfet_01v8 0.42 0.15 1} {XPpd_inv pfet_01v8 0.42 0.15 1} {XPpd_cut pfet_01v8 0.42 0.15 1}
    {XPsu1 pfet_01v8 0.42 8 1} {XPsu2 pfet_01v8 0.42 8 1} {XPsu3 pfet_01v8 0.42 8 1}
    {XPsu4 pfet_01v8 0.42 8 1} {XPsu5 pfet_01v8 0.42 8 1}
}]

# Draw the p-tap ring round the NMOS and the n-tap ring round the PMOS well
set nmos_right [expr {$row1_right + 1.5 + $band}]
set pmos_right [expr {$row4_right + 1.5 + $band}]
ring psd psc $ring_left 0 $nmos_right $nmos_top
paint_rect nwell [expr {$ring_left - 0.3}] $well_bottom [expr {$pmos_right + 0.3}] $well_top
ring nsd nsc $ring_left $pring_bottom $pmos_right $pring_top
set nring_x [expr {$ring_left + 0.685}]

# Join the mirror gates on one bar per row, with a via beyond the row's left end
set bar_x [expr {$row_left - 0.7}]
foreach {bar_y net first last} [list \
        [expr {$row1_bar + 0.115}] VN XNm2_1 XNo [expr {$row4_bar + 0.115}] VP XPc XPm1_d] {
    set low [expr {$bar_y - 0.115}]
    paint_rect m1 [expr {$row_left - 1.0}] $low [expr {[lindex [dev $last gates] end] + [dev $last half]}] \
        [expr {$low + 0.23}]
    dict set tracks bar_$net $net y $bar_y
    dict set tracks bar_$net $net xs {}
    touch bar_$net $net $bar_x
}

# Wire the NMOS mirror row
foreach name {XNm2_1 XNm2_2 XNm2_3 XNm2_4} {
    foreach k {0 2 4} {sd_track $name $k NR c0}
    foreach k {1 3} {sd_track $name $k N2S c0}
}
foreach {name net} {XNm1 N1S XNo OC} {
    foreach k {0 2 4} {sd_drop $name $k 0.54}
    foreach k {1 3} {sd_track $name $k $net c0}
}

# Wire the cascodes
foreach {name source drain} {XNc1 N1S VN XNc2 N2S VP XNoc OC IBIAS} {
    sd_track $name 0 $source c1
    sd_track $name 2 $source c1
    if {$drain eq "VN"} {
        sd_drop $name 1 $row1_bar
    } else {
        sd_track $name 1 $drain c1
    }
    gate_track $name VC c2
}
sd_track XNcd 0 VC c1
sd_track XNcd 1 VSS c1
gate_track XNcd VC c2

# Wire the start-up sink and the power-down NMOS
sd_track XNsk 0 SU c1
sd_track XNsk 1 VSS c1
gate_track XNsk VN c2
sd_track XNsu 1 VSS c1
gate_track XNsu SU c2
sd_track XNpd_inv 0 PD_B c1
sd_drop XNpd_vn 0 $row1_bar
sd_track XNpd_su 0 SU c1
foreach name {XNpd_inv XNpd_vn XNpd_su} {
    sd_track $name 1 VSS c1
    gate_track $name PD c2
}

# Strap Nsu's drain to VP
sd_track XNsu 0 VP c1

# Wire the PMOS mirror row
foreach {name net} {XPc VC XPm1_a VN XPm2_a VP XPm1_b VN XPm2_b VP XPm2_c VP XPm1_c VN XPm2_d VP XPm1_d VN} {
    sd_drop $name 0 [expr {$pring_bottom + 0.54}]
    sd_drop $name 2 [expr {$pring_bottom + 0.54}]
    sd_track $name 1 $net c3
}

# Wire the power-down PMOS
foreach name {XPpd_vp XPpd_inv XPpd_cut} {
    sd_track $name 0 VDD c4
}
sd_drop XPpd_vp 1 $row4_bar
sd_track XPpd_inv 1 PD_B c4
gate_track XPpd_vp PD_B c5
gate_track XPpd_inv PD c5
gate_track XPpd_cut PD c5

# Chain the pull-up stack from the cut device to SU, gates on one bar to VSS
jumper {XPpd_cut 1} {XPsu1 0} $jumper_y
foreach {left right} {XPsu1 XPsu2 XPsu2 XPsu3 XPsu3 XPsu4 XPsu4 XPsu5} {
    jumper [list $left 1] [list $right 0] $jumper_y
}
sd_track XPsu5 1 SU c4
paint_rect m1 [expr {[lindex [dev XPsu1 gates] 0] - [dev XPsu1 half]}] [dev XPsu1 pad_low] \
    [expr {[lindex [dev XPsu5 gates] 0] + [dev XPsu5 half]}] [dev XPsu1 pad_high]
gate_track XPsu3 VSS c5

# Place the resistors left of the trunks, their contacts level with the NMOS mirror row
# Offsets are the generators' own: contacts 8.715 um (shunt) and 1.95 um (sense) either side of centre.
set shunt_x 9.72
set shunt_y 26.65
set sense_x 23.68
set sense_y 12.68
box values 0 0 0 0
getcell $shunt child 0 0 parent ${shunt_x}um ${shunt_y}um
identify XRh
box values 0 0 0 0
getcell $sense child 0 0 parent ${sense_x}um ${sense_y}um
identify XR

# Bring each resistor contact to metal2, the VSS end on its own metal1 riser so that the two straps run apart
set straps {}
foreach {x contact_y via_y net} [list \
        [expr {$shunt_x - 8.715}] [expr {$shunt_y - 22.35}] [expr {$shunt_y - 22.35}] VN \
        [expr {$shunt_x + 8.715}] [expr {$shunt_y - 21.15}] [expr {$shunt_y - 21.15}] VSS \
        [expr {$sense_x - 1.95}] [expr {$sense_y - 5.68}] [expr {$sense_y - 5.68}] NR \
        [expr {$sense_x + 1.95}] [expr {$sense_y - 5.68}] [expr {$sense_y - 4.48}] VSS] {
    paint_rect m1 [expr {$x - 0.2}] [expr {$contact_y - 0.2}] [expr {$x + 0.2}] [expr {$via_y + 0.2}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$contact_y - 0.085}] [expr {$x + 0.085}] [expr {$contact_y + 0.085}]
    via1_at $x $via_y
    lappend straps $x $via_y $net
}

# Tie each resistor's tap ring to its VSS end
paint_rect li [expr {$shunt_x + 8.54}] [expr {$shunt_y - 23.3}] [expr {$shunt_x + 8.89}] [expr {$shunt_y - 22.6}]
paint_rect li [expr {$sense_x + 1.51}] [expr {$sense_y - 6.35}] [expr {$sense_x + 2.39}] [expr {$sense_y - 5.6}]

# Tie the NMOS ring to VSS and the well ring to VDD where their tracks cross the left side
via1_at $nring_x [track_y c1 VSS]
via1_at $nring_x [track_y c4 VDD]

# Run every track left to its trunk, and join each trunk's tracks on metal3
set reach {}
dict for {name nets} $tracks {
    dict for {net info} $nets {
        set y [dict get $info y]
        set xs [dict get $info xs]
        if {[llength $xs] == 0} {
            continue
        }
        set x [trunk_x $net]
        paint_rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
        via2_at $x $y
        dict lappend reach $net $y
    }
}
foreach {x y net} $straps {
    set trunk [trunk_x $net]
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$trunk + 0.25}] [expr {$y + 0.15}]
    via2_at $trunk $y
    dict lappend reach $net $y
}
dict for {net ys} $reach {
    set x [trunk_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    dict set reach $net [list $low $high]
    paint_rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Label the ports in their schematic order, then the probed inner nets, at the top of each trunk
foreach net {VDD VSS IBIAS PD VN VP VC N1S N2S OC SU} {
    set x [trunk_x $net]
    set high [lindex [dict get $reach $net] 1]
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$high - 0.4}]]um [grid [expr {$x + 0.2}]]um [grid $high]um
    label $net n m3
}

# Write the GDS
file mkdir build/gds
gds write build/gds/jarcap_bias.gds
quit -noprompt

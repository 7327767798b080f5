# Jarcap op-amp layout

# Paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Join two metals over one rectangle; the via tile is inset so that every cut keeps its enclosure
proc via_rect {lower upper cut inset x1 y1 x2 y2} {
    paint_rect $lower $x1 $y1 $x2 $y2
    paint_rect $upper $x1 $y1 $x2 $y2
    paint_rect $cut [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}
proc via1 {x1 y1 x2 y2} { via_rect m1 m2 via1 0.03 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { via_rect m2 m3 via2 0.045 $x1 $y1 $x2 $y2 }
proc via3 {x1 y1 x2 y2} { via_rect m3 m4 via3 0.03 $x1 $y1 $x2 $y2 }

# Put metal1 and its contacts on a local interconnect pad that is already there
proc mcon {x1 y1 x2 y2} {
    paint_rect m1 $x1 $y1 $x2 $y2
    paint_rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Stack vias from metal1 up to metal3 or metal4 on a 0.4 um square
proc stack {x y top} {
    set x1 [expr {$x - 0.2}]
    set y1 [expr {$y - 0.2}]
    set x2 [expr {$x + 0.2}]
    set y2 [expr {$y + 0.2}]
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
    paint_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top >= 4} { via3 $x1 $y1 $x2 $y2 }
}

# Label a net on one rectangle
proc label_rect {net layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $net c $layer
}

# Draw tap strips 0.6 um wide round an inner rectangle: diffusion, contacts, local interconnect and metal1
proc tap_ring {diff contact x1 y1 x2 y2 {sides {s e n w}}} {
    set width 0.6
    set strips {}
    foreach side $sides {
        switch $side {
            s { lappend strips [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] }
            n { lappend strips [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] }
            w { lappend strips [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]] }
            e { lappend strips [list $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]] }
        }
    }
    foreach strip $strips {
        lassign $strip left bottom right top
        paint_rect $diff $left $bottom $right $top
        paint_rect li $left $bottom $right $top
        paint_rect m1 $left $bottom $right $top
    }
    foreach strip $strips {
        lassign $strip left bottom right top
        paint_rect $contact [expr {$left + 0.215}] [expr {$bottom + 0.215}] [expr {$right - 0.215}] [expr {$top - 0.215}]
        paint_rect mcon [expr {$left + 0.215}] [expr {$bottom + 0.215}] [expr {$right - 0.215}] [expr {$top - 0.215}]
    }
}

# Make one MOS cell and note its finger pitch and the centre of its diffusion
# The generator draws in its own units, so um are set only while measuring.
proc make_device {name gencell w l nf args} {
    global devices
    set cell [magic::gencell_makecell sky130::$gencell w $w l $l nf $nf guard 0 {*}$args]
    set saved_units [lindex [units] 0]
    units microns
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area [expr {[string match *pfet* $gencell] ? "pdiff" : "ndiff"}]
    lassign [select bbox] left bottom right top
    select clear
    units $saved_units
    dict set devices $name [dict create cell $cell w $w nf $nf pitch [expr {$l + 0.29}] \
        dx [expr {($left + $right) / 2.0}] dy [expr {($bottom + $top) / 2.0}]]
}

# Place a MOS cell with the centre of its diffusion at x y
proc place {instance name x y} {
    global devices placed
    set device [dict get $devices $name]
    box values 0 0 0 0
    getcell [dict get $device cell] child 0 0 parent [expr {$x - [dict get $device dx]}]um [expr {$y - [dict get $device dy]}]um
    identify $instance
    dict set placed $instance [dict merge $device [dict create x $x y $y]]
}

# Place any other kit cell by its origin
proc place_cell {instance cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Find the x of source/drain stripe i, and the diffusion's upper and lower edges
proc stripe {instance i} {
    global placed
    set device [dict get $placed $instance]
    return [expr {[dict get $device x] + ($i - [dict get $device nf] / 2.0) * [dict get $device pitch]}]
}
proc diff_top {instance} {
    global placed
    return [expr {[dict get $placed $instance y] + [dict get $placed $instance w] / 2.0}]
}
proc diff_bottom {instance} {
    global placed
    return [expr {[dict get $placed $instance y] - [dict get $placed $instance w] / 2.0}]
}

# Drop a via from stripe i to a metal2 bus between y1 and y2
proc stripe_via {instance i y1 y2} {
    set x [stripe $instance $i]
    via1 [expr {$x - 0.16}] [expr {$y1 + 0.05}] [expr {$x + 0.16}] [expr {$y2 - 0.05}]
}

# Drop vias from every stripe whose net has a bus
proc bus_vias {instance nets buses} {
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] y1 y2
            stripe_via $instance $i $y1 $y2
        }
    }
}

# Bridge stripe i up to the gate bar above it (diode connection)
proc gate_bridge {instance i bar_bottom} {
    set x [stripe $instance $i]
    paint_rect m1 [expr {$x - 0.115}] [expr {[diff_top $instance] - 0.1}] [expr {$x + 0.115}] [expr {$bar_bottom + 0.05}]
}

set devices {}
set placed {}

# Make the device cells
make_device pair_a1 sky130_fd_pr__pfet_01v8 20 0.35 1 topc 1 botc 0
make_device pair_a2 sky130_fd_pr__pfet_01v8 20 0.35 2 topc 1 botc 0
make_device pair_b2 sky130_fd_pr__pfet_01v8 20 0.35 2 topc 0 botc 1
make_device pair_dummy sky130_fd_pr__pfet_01v8 20 0.35 1 topc 0 botc 1
make_device load sky130_fd_pr__pfet_01v8 20 1 5 topc 1 botc 0
make_device diode sky130_fd_pr__pfet_01v8 20 1 1 topc 1 botc 0
make_device tail sky130_fd_pr__pfet_01v8 20 1 4 topc 1 botc 0
make_device pd_pmos sky130_fd_pr__pfet_01v8 0.42 0.15 1 topc 1 botc 0
make_device pd_nmos sky130_fd_pr__nfet_01v8 0.42 0.15 1 topc 1 botc 0
make_device mirror sky130_fd_pr__nfet_01v8 5 3 4 topc 1 botc 0
make_device stage sky130_fd_pr__nfet_01v8 10 1 6 topc 1 botc 0
set source_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 10.32 guard 0]
set zero_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 17.37 guard 0]
set compensation_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25.3 l 25.3]
set filter_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]

# Make Rf as six legs of 15.84 um, which LVS reads with its bends as the schematic's 94.87 um
set filter_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 15.84 nx 6 snake 1 guard 0]

puts "jarcap_opamp: device cells made"

# Open the top cell
load jarcap_opamp -silent
units microns
snap internal

# Place the load row: two tail units, five loads, the diode, five loads, two tail units
# Each tail unit is one four-finger cell whose middle stripes are TAILM, so its two halves are stacked.
set row_y 10.0
set row_gap 0.9
set row_order {
    xpt1 tail {TAIL TAILM VDD TAILM TAIL}
    xpt2 tail {TAIL TAILM VDD TAILM TAIL}
    xpl1 load {VDD OUT VDD OUT VDD OUT}
    xpd diode {VDD IBIAS}
    xpl2 load {OUT VDD OUT VDD OUT VDD}
    xpt3 tail {TAIL TAILM VDD TAILM TAIL}
    xpt4 tail {TAIL TAILM VDD TAILM TAIL}
}
set row_buses {VDD {1.0 2.6} OUT {4.0 5.6} TAIL {7.0 8.2} TAILM {9.6 10.8}}
set x 0.0
foreach {instance name nets} $row_order {
    set width [expr {[dict get $devices $name nf] * [dict get $devices $name pitch]}]
    place $instance $name [expr {$x + $width / 2.0}] $row_y
    bus_vias $instance $nets $row_buses
    set x [expr {$x + $width + $row_gap}]
}
set row_right [expr {$x - $row_gap}]

# Place the power-down PMOS at the row's left end
set pd_row_y 18.0
place xppd_inv pd_pmos -3.5 $pd_row_y
place xppd_ibias pd_pmos -1.5 $pd_row_y

# Join the row's gates on the IBIAS bar, with the diode's drain bridged up to it
set ibias_bottom [expr {[diff_top xpd] + 0.2}]
set ibias_top [expr {[diff_top xpd] + 0.6}]
set ibias_jog [expr {[stripe xppd_ibias 1] + 0.38}]
paint_rect m1 [expr {$ibias_jog - 0.3}] $ibias_bottom [expr {$row_right + 0.3}] $ibias_top
gate_bridge xpd 1 $ibias_bottom

# Draw the VDD n-tap ring and its well
set vdd_left -5.6
set vdd_bottom -1.0
set vdd_right [expr {$row_right + 1.2}]
set vdd_top 21.6
tap_ring nsd nsc $vdd_left $vdd_bottom $vdd_right $vdd_top
paint_rect nwell [expr {$vdd_left - 1.0}] [expr {$vdd_bottom - 1.0}] [expr {$vdd_right + 1.0}] [expr {$vdd_top + 1.0}]

# Draw the row's metal2 buses; VDD reaches both sides of the ring
foreach {net span} $row_buses {
    lassign $span y1 y2
    paint_rect m2 -0.3 $y1 [expr {$row_right + 0.3}] $y2
}
lassign [dict get $row_buses VDD] y1 y2
via1 [expr {$vdd_left - 0.6}] $y1 $vdd_left $y2
via1 $vdd_right $y1 [expr {$vdd_right + 0.6}] $y2
paint_rect m2 [expr {$vdd_left - 0.6}] $y1 [expr {$vdd_right + 0.6}] $y2

# Tie the power-down PMOS sources to the ring, and XPpd_ibias's drain to the IBIAS bar
set inv_source [stripe xppd_inv 0]
set ibias_source [stripe xppd_ibias 0]
set ibias_drain [stripe xppd_ibias 1]
set pd_diff_top [diff_top xppd_inv]
set pd_diff_bottom [diff_bottom xppd_inv]
paint_rect m1 $vdd_left [expr {$pd_row_y - 0.16}] [expr {$inv_source + 0.115}] [expr {$pd_row_y + 0.16}]
paint_rect m1 [expr {$ibias_source - 0.115}] [expr {$pd_row_y - 1.0}] [expr {$ibias_source + 0.115}] $pd_diff_top
paint_rect m1 $vdd_left [expr {$pd_row_y - 1.0}] [expr {$ibias_source + 0.115}] [expr {$pd_row_y - 0.7}]
paint_rect m1 [expr {$ibias_drain - 0.115}] $pd_diff_bottom $ibias_jog $pd_diff_top
paint_rect m1 [expr {$ibias_jog - 0.25}] $pd_diff_bottom $ibias_jog $ibias_top

# Take PD_B from the inverter's drain to its metal3 line and to XPpd_ibias's gate
set pd_b_x -3.28
set x [stripe xppd_inv 1]
via1 [expr {$x - 0.16}] [expr {$pd_row_y - 0.16}] [expr {$x + 0.16}] [expr {$pd_row_y + 0.16}]
paint_rect m2 [expr {$pd_b_x - 0.2}] [expr {$pd_row_y - 0.7}] [expr {$x + 0.16}] [expr {$pd_row_y + 0.16}]
via2 [expr {$pd_b_x - 0.2}] [expr {$pd_row_y - 0.7}] [expr {$pd_b_x + 0.2}] [expr {$pd_row_y - 0.3}]
set x [dict get $placed xppd_ibias x]
paint_rect m1 [expr {$x - 0.16}] [expr {$pd_diff_top + 0.19}] [expr {$x + 0.16}] [expr {$pd_row_y + 0.9}]
via1 [expr {$x - 0.16}] [expr {$pd_row_y + 0.58}] [expr {$x + 0.16}] [expr {$pd_row_y + 0.9}]
paint_rect m2 [expr {$pd_b_x - 0.2}] [expr {$pd_row_y + 0.58}] [expr {$x + 0.16}] [expr {$pd_row_y + 0.9}]
via2 [expr {$pd_b_x - 0.2}] [expr {$pd_row_y + 0.5}] [expr {$pd_b_x + 0.2}] [expr {$pd_row_y + 0.9}]

# Take PD from the inverter's gate to its metal3 line
set pd_x -4.8
set x [dict get $placed xppd_inv x]
paint_rect m1 [expr {$pd_x - 0.2}] [expr {$pd_diff_top + 0.19}] [expr {$x + 0.145}] [expr {$pd_diff_top + 0.59}]
stack $pd_x [expr {$pd_diff_top + 0.39}] 3

puts "jarcap_opamp: load row drawn"

# Place the NMOS: the mirror under the pair, the second stage right of it, power-down at the left
set nmos_bottom 26.0
set mirror_y [expr {$nmos_bottom + 2.5}]
place xnm mirror [dict get $placed xpd x] $mirror_y
place xn6 stage 32.37 [expr {$nmos_bottom + 5.0}]
# The generator puts the first gate contact of a two-finger 0.42 um device below it, so these are one finger each.
place xnpd_inv pd_nmos -3.9 [expr {$nmos_bottom + 0.21}]
place xnpd_n1 pd_nmos -2.3 [expr {$nmos_bottom + 0.21}]

# Join the mirror's gates on the D1 bar; its fingers run D1 VSS N1 VSS D1, so XNa and XNb go A B B A
set d1_bar_bottom [expr {[diff_top xnm] + 0.16}]
set d1_bar_top [expr {[diff_top xnm] + 0.56}]
paint_rect m1 [expr {[stripe xnm 0] - 0.115}] $d1_bar_bottom [expr {[stripe xnm 4] + 0.115}] $d1_bar_top
gate_bridge xnm 0 $d1_bar_bottom
gate_bridge xnm 4 $d1_bar_bottom

# Join the second stage's gates on the N1 bar, which runs left to XNpd_n1
set n1_bar_bottom [expr {[diff_top xn6] + 0.16}]
set n1_bar_top [expr {[diff_top xn6] + 0.56}]
set n1_bar_right [expr {[stripe xn6 6] + 0.2}]
paint_rect m1 [expr {[stripe xnpd_n1 1] - 0.16}] $n1_bar_bottom $n1_bar_right $n1_bar_top

# Tie the mirror's middle stripe up to the N1 bar on metal2
set x [stripe xnm 2]
via1 [expr {$x - 0.16}] [expr {$mirror_y - 0.5}] [expr {$x + 0.16}] [expr {$mirror_y + 0.5}]
paint_rect m2 [expr {$x - 0.16}] [expr {$mirror_y - 0.5}] [expr {$x + 0.16}] $n1_bar_top
via1 [expr {$x - 0.16}] $n1_bar_bottom [expr {$x + 0.16}] $n1_bar_top

# Draw the VSS p-tap ring
set vss_left -6.0
set vss_bottom [expr {$nmos_bottom - 1.0}]
set vss_right [expr {$n1_bar_right + 1.0}]
set vss_top [expr {$n1_bar_top + 1.04}]
tap_ring psd psc $vss_left $vss_bottom $vss_right $vss_top

# Draw the NMOS metal2 buses: VSS under every source out to the ring, OUT over the second stage's drains
set vss_bus [list [expr {$nmos_bottom + 0.5}] [expr {$nmos_bottom + 1.5}]]
set out_bus [list [expr {$nmos_bottom + 6.0}] [expr {$nmos_bottom + 7.2}]]
bus_vias xnm {D1 VSS N1 VSS D1} [dict create VSS $vss_bus]
bus_vias xn6 {OUT VSS OUT VSS OUT VSS OUT} [dict create VSS $vss_bus OUT $out_bus]
lassign $vss_bus y1 y2
paint_rect m2 [expr {[stripe xnm 0] - 0.3}] $y1 [expr {$vss_right + 0.6}] $y2
via1 $vss_right $y1 [expr {$vss_right + 0.6}] $y2
lassign $out_bus y1 y2
paint_rect m2 [expr {[stripe xn6 0] - 0.3}] $y1 [expr {[stripe xn6 6] + 0.3}] $y2

# Wire the power-down NMOS: PD on their gate bar, PD_B and N1 on their outer stripes, VSS to the ring
set npd_top [diff_top xnpd_inv]
paint_rect m1 [expr {$pd_x - 0.2}] [expr {$npd_top + 0.16}] [expr {[dict get $placed xnpd_n1 x] + 0.16}] [expr {$npd_top + 0.56}]
stack $pd_x [expr {$npd_top + 0.36}] 3
set x [stripe xnpd_inv 0]
via1 [expr {$x - 0.16}] $nmos_bottom [expr {$x + 0.16}] $npd_top
paint_rect m2 [expr {$x - 0.16}] [expr {$nmos_bottom - 0.4}] [expr {$pd_b_x + 0.2}] $nmos_bottom
via2 [expr {$pd_b_x - 0.2}] [expr {$nmos_bottom - 0.4}] [expr {$pd_b_x + 0.2}] $nmos_bottom
set x [stripe xnpd_n1 1]
via1 [expr {$x - 0.16}] $nmos_bottom [expr {$x + 0.16}] $npd_top
paint_rect m2 [expr {$x - 0.16}] $nmos_bottom [expr {$x + 0.16}] $n1_bar_top
via1 [expr {$x - 0.16}] $n1_bar_bottom [expr {$x + 0.16}] $n1_bar_top
foreach x [list [stripe xnpd_inv 1] [stripe xnpd_n1 0]] {
    paint_rect m1 [expr {$x - 0.115}] [expr {$vss_bottom - 0.6}] [expr {$x + 0.115}] $npd_top
}

# Run PD and PD_B on metal3 between the power-down PMOS and NMOS
paint_rect m3 [expr {$pd_x - 0.2}] [expr {$pd_diff_top + 0.19}] [expr {$pd_x + 0.2}] [expr {$npd_top + 0.56}]
paint_rect m3 [expr {$pd_b_x - 0.2}] [expr {$pd_row_y - 0.7}] [expr {$pd_b_x + 0.2}] $nmos_bottom

# Take OUT down to the load row on metal3
set out_x 30.4
lassign $out_bus y1 y2
via2 [expr {$out_x - 0.2}] $y1 [expr {$out_x + 0.2}] $y2
lassign [dict get $row_buses OUT] y1 y2
via2 [expr {$out_x - 0.2}] $y1 [expr {$out_x + 0.2}] $y2
paint_rect m3 [expr {$out_x - 0.2}] $y1 [expr {$out_x + 0.2}] [lindex $out_bus 1]

puts "jarcap_opamp: NMOS drawn"

# Place the input pair in its own TAIL well: A BB AA BB AA BB AA BB A on 0.64 um slots, a dummy at each end
# A (INN) gates are contacted above the fingers and B (INPF) gates below them.
set pair_bottom 42.0
set pair_top [expr {$pair_bottom + 20.0}]
set slot 0.64
set slot_first [expr {[dict get $placed xpd x] - 19 * $slot}]
set pair_order {
    xdum1 pair_dummy 0.5 {TAIL TAIL}
    xpa1 pair_a1 3.5 {SA D1}
    xpb1 pair_b2 7 {SB N1 SB}
    xpa2 pair_a2 11 {SA D1 SA}
    xpb2 pair_b2 15 {SB N1 SB}
    xpa3 pair_a2 19 {SA D1 SA}
    xpb3 pair_b2 23 {SB N1 SB}
    xpa4 pair_a2 27 {SA D1 SA}
    xpb4 pair_b2 31 {SB N1 SB}
    xpa5 pair_a1 34.5 {D1 SA}
    xdum2 pair_dummy 37.5 {TAIL TAIL}
}
set sa_bus [list [expr {$pair_bottom + 15.2}] [expr {$pair_bottom + 15.9}]]
set sb_bus [list [expr {$pair_bottom + 16.3}] [expr {$pair_bottom + 17.0}]]
set pair_buses [dict create N1 [list [expr {$pair_bottom + 2.0}] [expr {$pair_bottom + 3.0}]] \
    D1 [list [expr {$pair_bottom + 5.0}] [expr {$pair_bottom + 6.0}]] SA $sa_bus SB $sb_bus]
foreach {instance name position nets} $pair_order {
    place $instance $name [expr {$slot_first + $position * $slot}] [expr {$pair_bottom + 10.0}]
    bus_vias $instance $nets $pair_buses
}
set pair_left [expr {$slot_first - 0.145}]
set pair_right [expr {$slot_first + 38 * $slot + 0.145}]

# Draw the pair's metal2 buses
foreach {net span} $pair_buses {
    lassign $span y1 y2
    if {$net in {N1 SB}} {
        paint_rect m2 [expr {[stripe xpb1 0] - 0.3}] $y1 [expr {[stripe xpb4 2] + 0.3}] $y2
    } else {
        paint_rect m2 [expr {[stripe xpa1 0] - 0.3}] $y1 [expr {[stripe xpa5 1] + 0.3}] $y2
    }
}

# Join the INN gates on the top bar
# INN leaves on the top edge, which faces the array; no VDD, IBIAS, TAIL or TAILM metal runs up there.
set inn_bottom [expr {$pair_top + 0.2}]
set inn_top [expr {$pair_top + 0.55}]
paint_rect m1 [expr {[dict get $placed xpa1 x] - 0.3}] $inn_bottom [expr {[dict get $placed xpa5 x] + 0.3}] $inn_top
set inn_x [dict get $placed xpa3 x]
via1 [expr {$inn_x - 0.4}] $inn_bottom [expr {$inn_x + 0.4}] $inn_top
paint_rect m2 [expr {$inn_x - 0.4}] $inn_bottom [expr {$inn_x + 0.4}] [expr {$inn_top + 0.45}]

# Join the INPF gates on the bottom bar
set inpf_bottom [expr {$pair_bottom - 0.55}]
set inpf_top [expr {$pair_bottom - 0.2}]
paint_rect m1 [expr {[stripe xpb1 0] + 0.05}] $inpf_bottom [expr {[stripe xpb4 2] - 0.05}] $inpf_top

# Tie each dummy's gate and stripes to the TAIL tap below it
set tail_tap_bottom [expr {$pair_bottom - 2.0}]
foreach instance {xdum1 xdum2} {
    paint_rect m1 [expr {[stripe $instance 0] - 0.115}] [expr {$tail_tap_bottom + 0.3}] \
        [expr {[stripe $instance 1] + 0.115}] [expr {$pair_bottom + 0.05}]
}

# Draw TAIL n-taps on three sides, stopping well short of the INN edge, and the pair's well
set tail_left [expr {$pair_left - 0.6}]
set tail_right [expr {$pair_right + 0.6}]
tap_ring nsd nsc $tail_left [expr {$tail_tap_bottom + 0.6}] $tail_right [expr {$pair_bottom + 14.0}] {s e w}
paint_rect nwell [expr {$tail_left - 1.0}] [expr {$tail_tap_bottom - 0.4}] [expr {$tail_right + 1.0}] [expr {$pair_top + 0.6}]

# Take D1 and N1 down to the NMOS on metal3
set d1_x 16.0
set n1_x 24.0
foreach {net x bar_bottom bar_top} [list D1 $d1_x $d1_bar_bottom $d1_bar_top N1 $n1_x $n1_bar_bottom $n1_bar_top] {
    lassign [dict get $pair_buses $net] y1 y2
    via2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    paint_rect m3 [expr {$x - 0.2}] $bar_bottom [expr {$x + 0.2}] $y2
    via1 [expr {$x - 0.2}] $bar_bottom [expr {$x + 0.2}] $bar_top
    via2 [expr {$x - 0.2}] $bar_bottom [expr {$x + 0.2}] $bar_top
}
puts "jarcap_opamp: input pair drawn"

# Place Rsb and Rsa side by side, SB and SA on their upper ends and TAIL on their lower ends
# Both buses cross the top of Rsb, whose 2.1 um pad is set to span them, and SA drops only on Rsa.
set rs_y [expr {[lindex $sb_bus 1] + 0.155 - 7.21}]
set rsb_x [expr {$tail_right + 3.1}]
set rsa_x [expr {$rsb_x + 2.5}]
place_cell xrsb $source_resistor $rsb_x $rs_y
place_cell xrsa $source_resistor $rsa_x $rs_y
lassign $sa_bus y1 y2
paint_rect m2 [stripe xpa5 1] $y1 [expr {$rsa_x + 0.5}] $y2
via1 [expr {$rsa_x - 0.5}] $y1 [expr {$rsa_x + 0.5}] $y2
lassign $sb_bus y1 y2
paint_rect m2 [stripe xpb4 2] $y1 [expr {$rsb_x + 0.5}] $y2
via1 [expr {$rsb_x - 0.5}] $y1 [expr {$rsb_x + 0.5}] $y2
set rs_tail_y [expr {$rs_y - 6.1}]
paint_rect m1 [expr {$rsb_x - 0.655}] [expr {$rs_tail_y - 0.6}] [expr {$rsa_x + 0.655}] [expr {$rs_tail_y + 0.6}]

# Join the TAIL taps to the resistors on metal2, and run TAIL down to the row on metal3
set tail_x [expr {($rsb_x + $rsa_x) / 2.0}]
set y [expr {$tail_tap_bottom + 0.3}]
via1 [expr {$tail_right + 0.05}] [expr {$y - 0.25}] [expr {$tail_right + 0.55}] [expr {$y + 0.25}]
paint_rect m2 [expr {$tail_right + 0.05}] [expr {$y - 0.25}] [expr {$tail_x + 0.2}] [expr {$y + 0.25}]
paint_rect m2 [expr {$tail_x - 0.2}] [expr {$y - 0.25}] [expr {$tail_x + 0.2}] $rs_tail_y
via1 [expr {$tail_x - 0.2}] [expr {$rs_tail_y - 0.2}] [expr {$tail_x + 0.2}] [expr {$rs_tail_y + 0.2}]
via2 [expr {$tail_x - 0.2}] [expr {$y - 0.25}] [expr {$tail_x + 0.2}] [expr {$y + 0.25}]
lassign [dict get $row_buses TAIL] y1 y2
via2 [expr {$tail_x - 0.2}] $y1 [expr {$tail_x + 0.2}] $y2
paint_rect m3 [expr {$tail_x - 0.2}] $y1 [expr {$tail_x + 0.2}] [expr {$y + 0.25}]

# Place Rz level with the N1 bar and feed it across the VSS ring on metal2
set rz_y [expr {($n1_bar_bottom + $n1_bar_top) / 2.0}]
set rz_x [expr {$tail_x + 12.765}]
place_cell xrz $zero_resistor $rz_x $rz_y 90
set rz_left [expr {$rz_x - 9.685}]
set rz_right [expr {$rz_x + 9.685}]
via1 [expr {$n1_bar_right - 0.5}] $n1_bar_bottom $n1_bar_right $n1_bar_top
paint_rect m2 [expr {$n1_bar_right - 0.5}] $n1_bar_bottom $rz_left $n1_bar_top
via1 [expr {$rz_left - 0.5}] [expr {$rz_y - 0.3}] [expr {$rz_left + 0.5}] [expr {$rz_y + 0.3}]

# Place Cc below Rz, NZ down to its top plate on metal4 and OUT onto a metal3 tab of its bottom plate
# The tab keeps OUT's via2 clear of the capm edge.
set cc_x [expr {$rz_x + 7.0}]
set cc_y 11.0
place_cell xcc $compensation_cap $cc_x $cc_y
stack $rz_right $rz_y 4
paint_rect m4 [expr {$rz_right - 0.3}] [expr {$cc_y + 12.0}] [expr {$rz_right + 0.3}] [expr {$rz_y + 0.2}]
lassign [dict get $row_buses OUT] y1 y2
set cc_left [expr {$cc_x - 13.58}]
paint_rect m2 [expr {$row_right + 0.3}] $y1 [expr {$cc_left - 0.5}] $y2
via2 [expr {$cc_left - 1.0}] $y1 [expr {$cc_left - 0.5}] $y2
paint_rect m3 [expr {$cc_left - 1.0}] $y1 [expr {$cc_left + 0.1}] $y2

# Place Rf left of the pair with both ends at its foot, and put metal1 on its end contacts
set rf_x [expr {$tail_left - 5.77}]
set rf_y [expr {$pair_bottom + 10.165}]
place_cell xrf $filter_resistor $rf_x $rf_y
set rf_foot_bottom [expr {$rf_y - 9.165}]
set rf_foot_top [expr {$rf_y - 7.005}]
foreach side {-1 1} {
    set x [expr {$rf_x + $side * 2.925}]
    mcon [expr {$x - 0.295}] [expr {$rf_foot_bottom + 0.06}] [expr {$x + 0.295}] [expr {$rf_foot_top - 0.06}]
}
set inpf_x [expr {$rf_x + 2.925}]
set inp_x [expr {$rf_x - 2.925}]

# Run INPF from the gate bar to Rf on metal2, then up to metal4
set x [expr {[stripe xpb1 0] + 0.4}]
via1 [expr {$x - 0.16}] $inpf_bottom [expr {$x + 0.16}] $inpf_top
paint_rect m2 [expr {$inpf_x - 0.2}] $inpf_bottom [expr {$x + 0.16}] $inpf_top
paint_rect m2 [expr {$inpf_x - 0.2}] $inpf_bottom [expr {$inpf_x + 0.2}] [expr {$rf_foot_bottom + 0.6}]
stack $inpf_x [expr {$rf_foot_bottom + 0.6}] 4

# Place Cf mirrored, so that its bottom plate's metal4 strip is on the far side from INPF
set cf_x [expr {$inp_x - 13.43}]
set cf_y [expr {$pair_bottom + 9.0}]
place_cell xcf $filter_cap $cf_x $cf_y h
paint_rect m4 [expr {$cf_x + 10.0}] [expr {$rf_foot_bottom + 0.3}] [expr {$inpf_x + 0.2}] [expr {$rf_foot_bottom + 0.9}]

# Tie Cf's bottom plate down to the VSS ring's left side
set x [expr {$vss_left - 0.3}]
paint_rect m3 [expr {$x - 0.3}] [expr {$vss_bottom + 2.0}] [expr {$x + 0.3}] [expr {$cf_y - 10.5}]
via2 [expr {$x - 0.3}] [expr {$vss_bottom + 2.0}] [expr {$x + 0.3}] [expr {$vss_bottom + 2.6}]
via1 [expr {$x - 0.3}] [expr {$vss_bottom + 2.0}] [expr {$x + 0.3}] [expr {$vss_bottom + 2.6}]

puts "jarcap_opamp: resistors and capacitors drawn"

# Label the ports in order, then the inner nets that decks probe or set
label_rect VDD m1 [expr {$vdd_left - 0.6}] 5.0 $vdd_left 6.0
label_rect VSS m1 [expr {$vss_left - 0.6}] 30.0 $vss_left 31.0
label_rect INP m1 [expr {$inp_x - 0.25}] [expr {$rf_foot_bottom + 0.1}] [expr {$inp_x + 0.25}] [expr {$rf_foot_top - 0.1}]
label_rect INN m2 [expr {$inn_x - 0.4}] [expr {$inn_top + 0.05}] [expr {$inn_x + 0.4}] [expr {$inn_top + 0.45}]
lassign [dict get $row_buses OUT] y1 y2
label_rect OUT m2 [expr {$row_right + 1.0}] $y1 [expr {$row_right + 2.0}] $y2
label_rect IBIAS m1 [expr {$ibias_jog - 0.3}] $ibias_bottom [expr {$ibias_jog + 0.5}] $ibias_top
label_rect PD m3 [expr {$pd_x - 0.2}] 22.0 [expr {$pd_x + 0.2}] 23.0
label_rect TAIL m3 [expr {$tail_x - 0.2}] 20.0 [expr {$tail_x + 0.2}] 21.0
lassign [dict get $row_buses TAILM] y1 y2
label_rect TAILM m2 0.5 $y1 1.5 $y2
lassign $sa_bus y1 y2
label_rect SA m2 [expr {$pair_right + 1.0}] $y1 [expr {$pair_right + 2.0}] $y2
lassign $sb_bus y1 y2
label_rect SB m2 [expr {$pair_right + 1.0}] $y1 [expr {$pair_right + 2.0}] $y2
label_rect D1 m3 [expr {$d1_x - 0.2}] [expr {$pair_bottom - 3.0}] [expr {$d1_x + 0.2}] [expr {$pair_bottom - 2.0}]
label_rect N1 m1 10.0 $n1_bar_bottom 11.0 $n1_bar_top
label_rect INPF m1 [stripe xpb2 0] $inpf_bottom [stripe xpb2 1] $inpf_top

# Write the GDS
select clear
file mkdir build/gds
gds write build/gds/jarcap_opamp.gds
puts "jarcap_opamp: wrote build/gds/jarcap_opamp.gds"
quit -noprompt

# Datasheet charts with several series a panel

source [file join [file dirname [file normalize [info script]]] .. .. tools plot.tcl]

namespace eval chart {
    variable palette {#1f4e9a #c0392b #2e8b57}
    variable muted #7f7f7f
}

# Print a progress line
proc chart::say {message} {
    puts "[file tail $::argv0]: $message"
    flush stdout
}

# Read whitespace-separated numeric rows, refusing a missing, malformed or short file
proc chart::read_columns {path columns min_rows} {
    if {![file isfile $path]} {
        error "chart: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "chart: $path line $number has [llength $words] columns, $columns expected"
        }
        foreach word $words {
            if {![string is double -strict $word] || !(abs($word) <= 1.7976931348623157e308)} {
                error "chart: $path line $number holds '$word', which is not a finite number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < $min_rows} {
        error "chart: $path holds [llength $rows] rows, at least $min_rows expected"
    }
    say "read [llength $rows] rows from $path"
    return $rows
}

# Read one "name = number" figure from an ngspice log
proc chart::read_figure {path name} {
    if {![file isfile $path]} {
        error "chart: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> word]} {
            set value $word
        }
    }
    if {![string is double -strict $value]} {
        error "chart: $path has no figure $name"
    }
    return $value
}

# Unwrap a list of phases in degrees
proc chart::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous ""
    foreach phase $phases {
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    return $result
}

# Find the first x where y falls through level, interpolated linearly between points
proc chart::falling_cross {xs ys level} {
    set x0 ""
    foreach x $xs y $ys {
        if {$x0 ne "" && $y0 >= $level && $y < $level} {
            return [expr {$x0 + ($level - $y0) / ($y - $y0) * ($x - $x0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "chart: the curve never falls through $level"
}

# Interpolate y at x linearly
proc chart::value_at {xs ys at} {
    set x0 ""
    foreach x $xs y $ys {
        if {$x0 ne "" && $at >= $x0 && $at <= $x} {
            return [expr {$x == $x0 ? $y : $y0 + ($at - $x0) / ($x - $x0) * ($y - $y0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "chart: $at lies outside the curve"
}

# Clip one segment to a rectangle (Liang-Barsky), returning its visible part or nothing
proc chart::clip_segment {x0 y0 x1 y1 left top right bottom} {
    set low 0.0
    set high 1.0
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
                       [expr {-$dy}] [expr {$y0 - $top}] $dy [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set ratio [expr {double($q) / $p}]
        if {$p < 0} {
            set low [expr {max($low, $ratio)}]
        } else {
            set high [expr {min($high, $ratio)}]
        }
        if {$low > $high} {
            return {}
        }
    }
    list [expr {$x0 + $low * $dx}] [expr {$y0 + $low * $dy}] [expr {$x0 + $high * $dx}] [expr {$y0 + $high * $dy}]
}

# Turn pixel points into visible polylines inside a rectangle
proc chart::clip_polyline {points left top right bottom} {
    set runs {}
    set run {}
    set last ""
    foreach {x1 y1} [lrange $points 2 end] {x0 y0} [lrange $points 0 end-2] {
        set visible [clip_segment $x0 $y0 $x1 $y1 $left $top $right $bottom]
        if {$visible eq {}} {
            continue
        }
        lassign $visible a b c d
        set start [format %.1f,%.1f $a $b]
        if {$start ne $last} {
            if {[llength $run] > 1} {
                lappend runs $run
            }
            set run [list $start]
        }
        set last [format %.1f,%.1f $c $d]
        if {$last ne [lindex $run end]} {
            lappend run $last
        }
    }
    if {[llength $run] > 1} {
        lappend runs $run
    }
    return $runs
}

# Draw stacked panels that share one x axis
# A panel is a dict of ylabel and series (each a dict of label, x, y, colour and an optional dash), with optional
# yrange, legend (ne or sw) and flat lists for guides (value colour), vlines (x colour label), bars (x from to colour)
# and dots (x y colour).
proc chart::draw {path args} {
    variable muted
    array set option {-title "" -xlabel "" -logx 0 -xrange {} -width 640 -height 400 -panels {}}
    foreach {name value} $args {
        if {![info exists option($name)]} {
            error "chart: unknown option '$name'"
        }
        set option($name) $value
    }
    set logx [expr {bool($option(-logx))}]
    set panels $option(-panels)
    if {[llength $panels] == 0} {
        error "chart: no panels"
    }

    # Check every series and find the x span
    set all_x {}
    foreach panel $panels {
        foreach series [dict get $panel series] {
            plot::check_series [dict get $series label] [dict get $series x] [dict get $series y] $logx
            lappend all_x {*}[dict get $series x]
        }
    }
    if {[llength $option(-xrange)] == 2} {
        lassign $option(-xrange) x_low x_high
    } else {
        set x_low [tcl::mathfunc::min {*}$all_x]
        set x_high [tcl::mathfunc::max {*}$all_x]
    }
    if {$logx} {
        lassign [plot::log_ticks $x_low $x_high] x_low x_high x_ticks
    } else {
        set x_ticks {}
        foreach {value text} [lindex [plot::ticks $x_low $x_high 8] 2] {
            if {$value >= $x_low - 1e-9 * ($x_high - $x_low) && $value <= $x_high + 1e-9 * ($x_high - $x_low)} {
                lappend x_ticks $value $text
            }
        }
    }

    # Stack the panels with a gap for each axis title
    set width $option(-width)
    set height $option(-height)
    set left 72
    set right [expr {$width - 24}]
    set top [expr {$option(-title) eq "" ? 28 : 52}]
    set bottom [expr {$height - 48}]
    set count [llength $panels]
    set gap 24
    set panel_height [expr {($bottom - $top - ($count - 1) * $gap) / double($count)}]

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"$plot::font\" font-size=\"12\">"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    if {$option(-title) ne ""} {
        lappend out "<text x=\"[expr {$width / 2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"15\">[plot::escape $option(-title)]</text>"
    }

    set index 0
    foreach panel $panels {
        set area_top [expr {round($top + $index * ($panel_height + $gap))}]
        set area_bottom [expr {round($top + $index * ($panel_height + $gap) + $panel_height)}]
        set series_list [dict get $panel series]

        # Y span from the data and guides, or as given
        if {[dict exists $panel yrange]} {
            lassign [dict get $panel yrange] y_low y_high
            set y_ticks {}
            foreach {value text} [lindex [plot::ticks $y_low $y_high] 2] {
                if {$value >= $y_low - 1e-9 * ($y_high - $y_low) && $value <= $y_high + 1e-9 * ($y_high - $y_low)} {
                    lappend y_ticks $value $text
                }
            }
        } else {
            set all_y {}
            foreach series $series_list {
                lappend all_y {*}[dict get $series y]
            }
            if {[dict exists $panel guides]} {
                foreach {value colour} [dict get $panel guides] {
                    lappend all_y $value
                }
            }
            if {[dict exists $panel dots]} {
                foreach {value level colour} [dict get $panel dots] {
                    lappend all_y $level
                }
            }
            lassign [plot::ticks [tcl::mathfunc::min {*}$all_y] [tcl::mathfunc::max {*}$all_y]] y_low y_high y_ticks
        }

        # Grid, tick labels and frame
        foreach {value text} $x_ticks {
            set x [format %.1f [plot::scale $value $x_low $x_high $left $right $logx]]
            lappend out [plot::line $x $area_top $x $area_bottom $plot::grid]
            if {$index == $count - 1} {
                lappend out "<text x=\"$x\" y=\"[expr {$area_bottom + 17}]\" text-anchor=\"middle\">[plot::escape $text]</text>"
            }
        }
        foreach {value text} $y_ticks {
            set y [format %.1f [plot::scale $value $y_low $y_high $area_bottom $area_top 0]]
            lappend out [plot::line $left $y $right $y $plot::grid]
            lappend out "<text x=\"[expr {$left - 6}]\" y=\"[format %.1f [expr {$y + 4}]]\" text-anchor=\"end\">[plot::escape $text]</text>"
        }
        lappend out "<text x=\"$left\" y=\"[expr {$area_top - 7}]\" text-anchor=\"start\">[plot::escape [dict get $panel ylabel]]</text>"

        # Dashed guides and vertical markers
        if {[dict exists $panel guides]} {
            foreach {value colour} [dict get $panel guides] {
                set y [format %.1f [plot::scale $value $y_low $y_high $area_bottom $area_top 0]]
                lappend out [plot::line $left $y $right $y $colour { stroke-dasharray="6 4"}]
            }
        }
        if {[dict exists $panel vlines]} {
            foreach {value colour label} [dict get $panel vlines] {
                set x [format %.1f [plot::scale $value $x_low $x_high $left $right $logx]]
                lappend out [plot::line $x $area_top $x $area_bottom $colour { stroke-dasharray="3 3"}]
                if {$label ne ""} {
                    lappend out "<text x=\"[expr {$x + 4}]\" y=\"[expr {$area_top + 14}]\" fill=\"$colour\">[plot::escape $label]</text>"
                }
            }
        }

        # Curves, clipped to the frame
        foreach series $series_list {
            set points {}
            foreach x [dict get $series x] y [dict get $series y] {
                lappend points [plot::scale $x $x_low $x_high $left $right $logx] [plot::scale $y $y_low $y_high $area_bottom $area_top 0]
            }
            set dash [expr {[dict exists $series dash] ? " stroke-dasharray=\"[dict get $series dash]\"" : ""}]
            foreach run [clip_polyline $points $left $area_top $right $area_bottom] {
                lappend out "<polyline fill=\"none\" stroke=\"[dict get $series colour]\" stroke-opacity=\"1\"\
                    stroke-width=\"1.5\"$dash points=\"[join $run]\"/>"
            }
        }

        # Bars and dots on top of the curves
        if {[dict exists $panel bars]} {
            foreach {value from to colour} [dict get $panel bars] {
                set x [format %.1f [plot::scale $value $x_low $x_high $left $right $logx]]
                set y0 [format %.1f [plot::scale $from $y_low $y_high $area_bottom $area_top 0]]
                set y1 [format %.1f [plot::scale $to $y_low $y_high $area_bottom $area_top 0]]
                lappend out [plot::line $x $y0 $x $y1 $colour { stroke-width="3"}]
            }
        }
        if {[dict exists $panel dots]} {
            foreach {value level colour} [dict get $panel dots] {
                set x [format %.1f [plot::scale $value $x_low $x_high $left $right $logx]]
                set y [format %.1f [plot::scale $level $y_low $y_high $area_bottom $area_top 0]]
                lappend out "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\" fill=\"$colour\" stroke=\"$colour\" stroke-opacity=\"1\"/>"
            }
        }
        lappend out "<rect x=\"$left\" y=\"$area_top\" width=\"[expr {$right - $left}]\"\
            height=\"[expr {$area_bottom - $area_top}]\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\"/>"

        # Legend in a white box
        if {[dict exists $panel legend]} {
            set labels [lmap series $series_list {dict get $series label}]
            set box_width [expr {24 + 7 * [tcl::mathfunc::max {*}[lmap label $labels {string length $label}]]}]
            set box_height [expr {8 + 16 * [llength $labels]}]
            if {[dict get $panel legend] eq "sw"} {
                set box_x [expr {$left + 8}]
                set box_y [expr {$area_bottom - 8 - $box_height}]
            } else {
                set box_x [expr {$right - 8 - $box_width}]
                set box_y [expr {$area_top + 8}]
            }
            lappend out "<rect x=\"$box_x\" y=\"$box_y\" width=\"$box_width\" height=\"$box_height\"\
                fill=\"white\" stroke=\"$muted\" stroke-opacity=\"1\"/>"
            set y [expr {$box_y + 16}]
            foreach series $series_list {
                set colour [dict get $series colour]
                lappend out [plot::line [expr {$box_x + 6}] [expr {$y - 4}] [expr {$box_x + 20}] [expr {$y - 4}] $colour { stroke-width="2"}]
                lappend out "<text x=\"[expr {$box_x + 24}]\" y=\"$y\">[plot::escape [dict get $series label]]</text>"
                incr y 16
            }
        }
        incr index
    }

    if {$option(-xlabel) ne ""} {
        lappend out "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">[plot::escape $option(-xlabel)]</text>"
    }
    lappend out "</svg>"

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    return $path
}

# Write a PNG through a scratch SVG, with a drawing command that takes the SVG path first
proc chart::write_png {png command args} {
    file mkdir [file dirname [file normalize $png]]
    set channel [file tempfile svg jarcap_chart.svg]
    close $channel
    try {
        $command $svg {*}$args
        plot::png $svg $png
    } finally {
        file delete $svg
    }
    say "wrote $png ([file size $png] bytes)"
}

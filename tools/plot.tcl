# Jarcap datasheet plots

namespace eval plot {
    variable colours {#1f4e9a #c0392b}
    variable grid #d4d4d4

    # Name one font without fallbacks, since ImageMagick's own SVG renderer cannot read a list
    variable font "DejaVu Sans"
}

# Draw a stroked line
proc plot::line {x1 y1 x2 y2 colour {extra ""}} {
    # ImageMagick's own SVG renderer starts with stroke-opacity 0, so every stroke sets it
    return "<line x1=\"$x1\" y1=\"$y1\" x2=\"$x2\" y2=\"$y2\" stroke=\"$colour\" stroke-opacity=\"1\"$extra/>"
}

# Escape text for XML
proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# Check one series of finite numbers
proc plot::check_series {name xs ys logx} {
    if {[llength $xs] != [llength $ys]} {
        error "plot: $name has [llength $xs] x values and [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "plot: $name needs at least 2 points"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || !(abs($value) <= 1.7976931348623157e308)} {
            error "plot: $name holds '$value', which is not a finite number"
        }
    }
    if {$logx} {
        foreach value $xs {
            if {$value <= 0} {
                error "plot: $name has x = $value on a log axis"
            }
        }
    }
}

# Pick ticks at 1, 2 or 5 times a power of ten that cover low to high
proc plot::ticks {low high {count 5}} {
    if {$high - $low <= 1e-12 * max(abs($low), abs($high))} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set raw [expr {($high - $low) / double($count)}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    set step $magnitude
    foreach factor {2 5 10} {
        if {$raw > $step * (1 + 1e-9)} {
            set step [expr {$factor * $magnitude}]
        }
    }
    set first [expr {int(floor($low / $step + 1e-9))}]
    set last [expr {int(ceil($high / $step - 1e-9))}]
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set pattern [expr {$decimals <= 3 && $step < 1e5 ? "%.${decimals}f" : "%.4g"}]
    set values {}
    for {set index $first} {$index <= $last} {incr index} {
        set value [expr {$index * $step}]
        lappend values $value [format $pattern [expr {abs($value) < $step * 1e-6 ? 0.0 : $value}]]
    }
    return [list [expr {$first * $step}] [expr {$last * $step}] $values]
}

# Label a decade with an SI prefix
proc plot::si {value} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {$value >= $scale * (1 - 1e-9)} {
            return "[format %g [expr {$value / $scale}]]$prefix"
        }
    }
    format %g $value
}

# Pick decade ticks for a log axis
proc plot::log_ticks {low high} {
    set first [expr {int(floor(log10($low) + 1e-9))}]
    set last [expr {int(ceil(log10($high) - 1e-9))}]
    if {$last == $first} {
        incr last
    }
    set values {}
    for {set decade $first} {$decade <= $last} {incr decade} {
        set value [expr {10.0 ** $decade}]
        lappend values $value [si $value]
    }
    return [list [expr {10.0 ** $first}] [expr {10.0 ** $last}] $values]
}

# Map a value to a pixel between two edges
proc plot::scale {value low high from to log} {
    if {$log} {
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    expr {$from + double($value - $low) / ($high - $low) * ($to - $from)}
}

# Write a line plot of one or two series as SVG
proc plot::svg {path args} {
    variable colours
    variable grid
    variable font
    array set option {
        -title "" -xlabel "" -logx 0 -layout twin -width 640 -height 400
        -x {} -y {} -ylabel "" -guides {}
        -x2 {} -y2 {} -y2label "" -guides2 {}
    }
    if {[llength $args] % 2} {
        error "plot: option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![info exists option($name)]} {
            error "plot: unknown option '$name', expected one of [lsort [array names option]]"
        }
        set option($name) $value
    }
    if {$option(-layout) ni {twin panels}} {
        error "plot: layout '$option(-layout)' must be twin or panels"
    }
    set logx [expr {bool($option(-logx))}]

    # Gather the series
    set series {}
    lappend series [list $option(-x) $option(-y) $option(-ylabel) $option(-guides)]
    if {[llength $option(-y2)] > 0} {
        set x2 [expr {[llength $option(-x2)] > 0 ? $option(-x2) : $option(-x)}]
        lappend series [list $x2 $option(-y2) $option(-y2label) $option(-guides2)]
    }
    set index 0
    foreach entry $series {
        lassign $entry xs ys
        check_series "series [incr index]" $xs $ys $logx
    }
    if {$option(-layout) eq "panels" && [llength $series] != 2} {
        error "plot: panels need a second series (-y2)"
    }

    # Share one x axis, which spans the data exactly unless it is logarithmic
    set all_x [concat {*}[lmap entry $series {lindex $entry 0}]]
    set x_low [tcl::mathfunc::min {*}$all_x]
    set x_high [tcl::mathfunc::max {*}$all_x]
    if {$logx} {
        lassign [log_ticks $x_low $x_high] x_low x_high x_ticks
    } elseif {$x_high > $x_low} {
        set inside {}
        foreach {value text} [lindex [ticks $x_low $x_high 8] 2] {
            if {$value >= $x_low - 1e-9 * ($x_high - $x_low) && $value <= $x_high + 1e-9 * ($x_high - $x_low)} {
                lappend inside $value $text
            }
        }
        set x_ticks $inside
    } else {
        lassign [ticks $x_low $x_high 8] x_low x_high x_ticks
    }

    # Lay out the plot areas
    set width $option(-width)
    set height $option(-height)
    set left 72
    set right [expr {$width - ($option(-layout) eq "twin" && [llength $series] == 2 ? 72 : 24)}]
    set top [expr {$option(-title) eq "" ? 28 : 52}]
    set bottom [expr {$height - 48}]
    if {$option(-layout) eq "panels"} {
        set middle [expr {($top + $bottom) / 2}]
        set areas [list [list $top [expr {$middle - 12}]] [list [expr {$middle + 12}] $bottom]]
    } else {
        set areas [list [list $top $bottom] [list $top $bottom]]
    }

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"$font\" font-size=\"12\">"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    if {$option(-title) ne ""} {
        lappend out "<text x=\"[expr {$width / 2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"15\">[escape $option(-title)]</text>"
    }

    # Draw each series on its own y axis
    set index 0
    foreach entry $series {
        lassign $entry xs ys label guides
        lassign [lindex $areas $index] area_top area_bottom
        set colour [lindex $colours $index]
        set ys_all [concat $ys $guides]
        lassign [ticks [tcl::mathfunc::min {*}$ys_all] [tcl::mathfunc::max {*}$ys_all]] y_low y_high y_ticks

        # Grid and frame, once for each plot area
        if {$index == 0 || $option(-layout) eq "panels"} {
            foreach {value text} $x_ticks {
                set x [format %.1f [scale $value $x_low $x_high $left $right $logx]]
                lappend out [line $x $area_top $x $area_bottom $grid]
                if {$area_bottom == $bottom} {
                    lappend out "<text x=\"$x\" y=\"[expr {$bottom + 17}]\" text-anchor=\"middle\">[escape $text]</text>"
                }
            }
            foreach {value text} $y_ticks {
                set y [format %.1f [scale $value $y_low $y_high $area_bottom $area_top 0]]
                lappend out [line $left $y $right $y $grid]
            }
            lappend out "<rect x=\"$left\" y=\"$area_top\" width=\"[expr {$right - $left}]\"\
                height=\"[expr {$area_bottom - $area_top}]\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\"/>"
        }

        # Tick labels and axis title, on the right for a twin axis
        set on_right [expr {$index == 1 && $option(-layout) eq "twin"}]
        set label_x [expr {$on_right ? $right + 6 : $left - 6}]
        set anchor [expr {$on_right ? "start" : "end"}]
        foreach {value text} $y_ticks {
            set y [format %.1f [expr {[scale $value $y_low $y_high $area_bottom $area_top 0] + 4}]]
            lappend out "<text x=\"$label_x\" y=\"$y\" text-anchor=\"$anchor\" fill=\"$colour\">[escape $text]</text>"
        }

        # Axis title above the axis, because ImageMagick turns rotated text the wrong way
        set title_x [expr {$on_right ? $right : $left}]
        set anchor [expr {$on_right ? "end" : "start"}]
        lappend out "<text x=\"$title_x\" y=\"[expr {$area_top - 7}]\" text-anchor=\"$anchor\" fill=\"$colour\">[escape $label]</text>"

        # Dashed guides, then the curve
        foreach value $guides {
            set y [format %.1f [scale $value $y_low $y_high $area_bottom $area_top 0]]
            lappend out [line $left $y $right $y $colour { stroke-dasharray="6 4"}]
        }
        set points {}
        foreach x $xs y $ys {
            lappend points [format %.1f,%.1f \
                [scale $x $x_low $x_high $left $right $logx] [scale $y $y_low $y_high $area_bottom $area_top 0]]
        }
        lappend out "<polyline fill=\"none\" stroke=\"$colour\" stroke-opacity=\"1\" stroke-width=\"1.5\"\
            points=\"[join $points]\"/>"
        incr index
    }

    if {$option(-xlabel) ne ""} {
        lappend out "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">[escape $option(-xlabel)]</text>"
    }
    lappend out "</svg>"

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    return $path
}

# Convert an SVG to a small PNG with ImageMagick
proc plot::png {svg png} {
    set magick [auto_execok magick]
    if {$magick eq ""} {
        error "plot: magick (ImageMagick) is not on PATH, so $png cannot be written"
    }
    if {![file isfile $svg]} {
        error "plot: $svg does not exist"
    }
    file delete $png
    exec {*}$magick -limit thread 1 $svg -background white -alpha remove -strip -colors 16 PNG8:$png
    if {![file isfile $png] || [file size $png] == 0} {
        error "plot: magick wrote no $png"
    }
    return $png
}

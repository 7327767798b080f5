# Jarcap datasheet plots: the SVG pieces, axis ticks and PNG conversion that doc/plots/chart.tcl draws with

namespace eval plot {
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

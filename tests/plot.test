# Plot writer tests, for the chart drawing of doc/plots/chart.tcl and the pieces of tools/plot.tcl

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc plots chart.tcl]

# A panel of one series, for the drawing options
proc panel {ylabel x y args} {
    dict create ylabel $ylabel series [list [dict create label $ylabel x $x y $y colour #1f4e9a]] {*}$args
}

# Write a chart into the scratch folder and return its text
proc plot_text {args} {
    set path [file join [temporaryDirectory] plot_case.svg]
    chart::draw $path {*}$args
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    return $text
}

proc count {pattern text} {
    regexp -all $pattern $text
}

test plot-one-series {one series gives one polyline and an escaped title} -body {
    set text [plot_text -title "Gain & phase <tt>" -panels [list [panel V {0 1 2 3} {0 1 4 9}]]]
    list [count {<polyline } $text] [string match {*Gain &amp; phase &lt;tt&gt;*} $text]
} -result {1 1}

# With no title the frame runs from (72, 28) to (616, 352), and ticks 0 to 10 in steps of 2 fit y = x exactly
test plot-corners {a rising line runs from the lower left to the upper right corner} -body {
    set text [plot_text -panels [list [panel V {0 5 10} {0 5 10}]]]
    regexp {points="([^"]*)"} $text -> points
    set points
} -result {72.0,352.0 344.0,190.0 616.0,28.0}

test plot-log {a log axis labels its decades once, under the last panel} -body {
    set text [plot_text -logx 1 -panels [list \
        [panel "Loop gain (dB)" {10 1e3 1e5 1e7} {80 60 20 -20} guides {0 #c0392b}] \
        [panel "Phase (degrees)" {10 1e3 1e5 1e7} {0 -90 -100 -160}]]]
    list [count {<polyline } $text] [count {>1k</text>} $text] [count {>10M</text>} $text] \
        [count {stroke-dasharray} $text]
} -result {2 1 1 1}

test plot-panels {two panels give two polylines in two frames} -body {
    set text [plot_text -panels [list \
        [panel "DNL (LSB)" {1 2 3} {0.1 -0.2 0.05} guides {-0.5 #1f4e9a 0.5 #1f4e9a}] \
        [panel "INL (LSB)" {0 1 2 3} {0 0.3 0.1 0} guides {-1 #c0392b 1 #c0392b}]]]
    list [count {<polyline } $text] [count {<rect [^>]*fill="none"} $text] [count {stroke-dasharray} $text]
} -result {2 2 4}

# 255/8 rounds up to steps of 50, and 0.81/5 = 0.162 rounds up to steps of 0.2 from -0.6 to 0.4
test plot-ticks {ticks at 1, 2 or 5 times a power of ten} -body {
    list [dict values [lindex [plot::ticks 0 255 8] 2]] [lmap value [lrange [plot::ticks -0.43 0.38] 0 1] {
        format %.6g $value
    }]
} -result {{0 50 100 150 200 250 300} {-0.6 0.4}}

test plot-unequal {series of unequal lengths is refused} -body {
    plot_text -panels [list [panel V {0 1 2} {0 1}]]
} -returnCodes error -match glob -result {*3 x values and 2 y values}

test plot-log-zero {zero on a log axis is refused} -body {
    plot_text -logx 1 -panels [list [panel V {0 10 100} {1 2 3}]]
} -returnCodes error -match glob -result {*x = 0 on a log axis}

test plot-not-number {word among the values is refused} -body {
    plot_text -panels [list [panel V {0 1 2} {0 high 2}]]
} -returnCodes error -match glob -result {*'high', which is not a finite number}

test plot-option {unknown option is refused} -body {
    plot_text -panels [list [panel V {0 1} {0 1}]] -colour red
} -returnCodes error -match glob -result {*unknown option '-colour'*}

test plot-no-panels {a chart with no panels is refused} -body {
    plot_text -title "empty"
} -returnCodes error -match glob -result {*no panels*}

# Hide magick by emptying PATH, then clear the cache of found programs on both sides
test plot-png-no-magick {conversion without magick fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory plot_empty_path]
    auto_reset
    set svg [file join [temporaryDirectory] plot_case.svg]
    chart::draw $svg -panels [list [panel V {0 1} {0 1}]]
} -body {
    plot::png $svg [file join [temporaryDirectory] plot_case.png]
} -cleanup {
    set env(PATH) $saved
    auto_reset
    file delete $svg
    removeDirectory plot_empty_path
} -returnCodes error -match glob -result {*magick (ImageMagick) is not on PATH*}

cleanupTests

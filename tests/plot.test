# Plot writer tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools plot.tcl]

# Write a plot into the scratch folder and return its text
proc plot_text {args} {
    set path [file join [temporaryDirectory] plot_case.svg]
    plot::svg $path {*}$args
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
    set text [plot_text -title "Gain & phase <tt>" -x {0 1 2 3} -y {0 1 4 9} -ylabel "V"]
    list [count {<polyline } $text] [string match {*Gain &amp; phase &lt;tt&gt;*} $text]
} -result {1 1}

# With no title the frame runs from (72, 28) to (616, 352), and ticks 0 to 10 in steps of 2 fit y = x exactly
test plot-corners {a rising line runs from the lower left to the upper right corner} -body {
    set text [plot_text -x {0 5 10} -y {0 5 10}]
    regexp {points="([^"]*)"} $text -> points
    set points
} -result {72.0,352.0 344.0,190.0 616.0,28.0}

test plot-twin {two axes give two polylines and decade labels} -body {
    set text [plot_text -logx 1 -x {10 1e3 1e5 1e7} -y {80 60 20 -20} -ylabel "Loop gain (dB)" \
        -y2 {0 -90 -100 -160} -y2label "Phase (degrees)" -guides {0}]
    list [count {<polyline } $text] [count {>1k</text>} $text] [count {>10M</text>} $text] \
        [count {stroke-dasharray} $text]
} -result {2 1 1 1}

test plot-panels {two panels give two polylines in two frames} -body {
    set text [plot_text -layout panels -x {1 2 3} -y {0.1 -0.2 0.05} -ylabel "DNL (LSB)" \
        -x2 {0 1 2 3} -y2 {0 0.3 0.1 0} -y2label "INL (LSB)" -guides {-0.5 0.5} -guides2 {-1 1}]
    list [count {<polyline } $text] [count {<rect [^>]*fill="none"} $text] [count {stroke-dasharray} $text]
} -result {2 2 4}

# 255/8 rounds up to steps of 50, and 0.81/5 = 0.162 rounds up to steps of 0.2 from -0.6 to 0.4
test plot-ticks {ticks at 1, 2 or 5 times a power of ten} -body {
    list [dict values [lindex [plot::ticks 0 255 8] 2]] [lmap value [lrange [plot::ticks -0.43 0.38] 0 1] {
        format %.6g $value
    }]
} -result {{0 50 100 150 200 250 300} {-0.6 0.4}}

test plot-unequal {series of unequal lengths is refused} -body {
    plot_text -x {0 1 2} -y {0 1}
} -returnCodes error -match glob -result {*3 x values and 2 y values}

test plot-log-zero {zero on a log axis is refused} -body {
    plot_text -logx 1 -x {0 10 100} -y {1 2 3}
} -returnCodes error -match glob -result {*x = 0 on a log axis}

test plot-not-number {word among the values is refused} -body {
    plot_text -x {0 1 2} -y {0 high 2}
} -returnCodes error -match glob -result {*'high', which is not a finite number}

test plot-option {unknown option is refused} -body {
    plot_text -x {0 1} -y {0 1} -colour red
} -returnCodes error -match glob -result {*unknown option '-colour'*}

test plot-panels-one {panels without a second series are refused} -body {
    plot_text -layout panels -x {0 1} -y {0 1}
} -returnCodes error -match glob -result {*panels need a second series*}

# Hide magick by emptying PATH, then clear the cache of found programs on both sides
test plot-png-no-magick {conversion without magick fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory plot_empty_path]
    auto_reset
    set svg [file join [temporaryDirectory] plot_case.svg]
    plot::svg $svg -x {0 1} -y {0 1}
} -body {
    plot::png $svg [file join [temporaryDirectory] plot_case.png]
} -cleanup {
    set env(PATH) $saved
    auto_reset
    file delete $svg
    removeDirectory plot_empty_path
} -returnCodes error -match glob -result {*magick (ImageMagick) is not on PATH*}

cleanupTests

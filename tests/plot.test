# Datasheet chart helper tests, for doc/plots/chart.tcl

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc plots chart.tcl]

# Draw one series into the scratch folder and return the PNG's path
proc draw_case {script data} {
    set png [file join [temporaryDirectory] plot_case.png]
    chart::render $png $script $data
    return $png
}

test plot-png {one series gives a PNG of the asked size} -body {
    set png [draw_case {plot @line@ using 1:2 with lines title "line"} \
        [dict create line [chart::rows {0 1 2 3} {0 1 4 9}]]]
    set channel [open $png rb]
    set header [read $channel 24]
    close $channel
    binary scan [string range $header 16 23] II width height
    list [string range $header 1 3] $width $height
} -cleanup {
    file delete [file join [temporaryDirectory] plot_case.png]
} -result {PNG 900 640}

test plot-panels {two panels of a multiplot draw into one PNG} -body {
    set png [draw_case {
        set multiplot layout 2,1 title "two panels"
        set logscale x
        plot @gain@ using 1:2 with lines title "gain"
        plot @phase@ using 1:2 with lines title "phase", -180 with lines notitle
        unset multiplot
    } [dict create gain [chart::rows {10 1e3 1e5} {80 40 0}] phase [chart::rows {10 1e3 1e5} {0 -90 -120}]]]
    file size $png
} -cleanup {
    file delete [file join [temporaryDirectory] plot_case.png]
} -match regexp -result {^[0-9]{4,}$}

test plot-unknown-series {a script that names a series with no data is refused} -body {
    draw_case {plot @line@ using 1:2 with lines, @other@ using 1:2 with lines} \
        [dict create line [chart::rows {0 1} {0 1}]]
} -returnCodes error -match glob -result {*names @other@, which no series gives}

test plot-not-number {a word among the values is refused} -body {
    draw_case {plot @line@ using 1:2 with lines} [dict create line {{0 0} {1 high} {2 2}}]
} -returnCodes error -match glob -result {*'high', which is not a number}

test plot-empty {an empty series is refused} -body {
    draw_case {plot @line@ using 1:2 with lines} [dict create line {}]
} -returnCodes error -match glob -result {*series line is empty}

test plot-gnuplot-error {a script that gnuplot rejects fails and leaves no PNG} -body {
    set png [file join [temporaryDirectory] plot_case.png]
    set failed [catch {chart::render $png {plot @line@ using 1:2 with nonsense} \
        [dict create line [chart::rows {0 1} {0 1}]]}]
    list $failed [file exists $png]
} -result {1 0}

test plot-unequal {columns of unequal lengths are refused} -body {
    chart::rows {0 1 2} {0 1}
} -returnCodes error -match glob -result {*columns of 2 and 3 values}

test plot-unwrap {phases that jump by 360 deg are unwrapped} -body {
    chart::unwrap {-170 -179 179 170 -10}
} -result {-170.0 -179.0 -181.0 -190.0 -370.0}

test plot-cross {the falling crossing is interpolated between points} -body {
    chart::falling_cross {1 2 3 4} {4 2 0.5 0.1} 1.0
} -result 2.6666666666666665

test plot-value {a value is interpolated inside the curve and refused outside} -body {
    list [chart::value_at {0 10 20} {0 5 0} 15] [catch {chart::value_at {0 10 20} {0 5 0} 25}]
} -result {2.5 1}

# Hide gnuplot by emptying PATH, then clear the cache of found programs on both sides
test plot-no-gnuplot {drawing without gnuplot fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory plot_empty_path]
    auto_reset
} -body {
    draw_case {plot @line@ using 1:2 with lines} [dict create line [chart::rows {0 1} {0 1}]]
} -cleanup {
    set env(PATH) $saved
    auto_reset
    removeDirectory plot_empty_path
} -returnCodes error -match glob -result {*gnuplot is not on PATH*}

cleanupTests

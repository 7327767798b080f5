# Jarcap loop gain figure

source [file join [file dirname [file normalize [info script]]] chart.tcl]

set usage "usage: tclsh doc/plots/loop.tcl RUN_FOLDER LABEL ?PNG?"
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr $usage
    exit 1
}
lassign $argv folder label png
if {$png eq ""} {
    set png doc/jarcap_loop.png
}

# Complex arithmetic on {re im} pairs
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# States as the deck writes them, each with the figure that the measurement prints for it
set states {
    reset "reset" pm_reset_deg
    low "amplify at OUT 0.30 V" pm_amplify_low_deg
    high "amplify at OUT 1.30 V" pm_amplify_high_deg
}

if {[catch {
    set rows [chart::read_columns [file join $folder pm_probes.txt] 27 200]
    set log [file join $folder run.log]
    set frequencies [lmap row $rows {lindex $row 0}]
    if {[lindex $frequencies 0] > 1.01e3 || [lindex $frequencies end] < 0.99e9} {
        error "pm_probes.txt spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, 1 kHz to 1 GHz expected"
    }

    set data {}
    set gain_plots {}
    set phase_plots {}
    set marks {}
    set column 0
    set index 0
    foreach {state name figure} $states {
        # Combine the two Tian injections into the return ratio, as the measurement does
        set gains {}
        set phases {}
        set magnitudes {}
        foreach row $rows {
            set outa [lrange $row [expr {$column + 1}] [expr {$column + 2}]]
            set out [lrange $row [expr {$column + 4}] [expr {$column + 5}]]
            set probe [lrange $row [expr {$column + 7}] [expr {$column + 8}]]
            set tv [complex_div [list [expr {-[lindex $outa 0]}] [expr {-[lindex $outa 1]}]] $out]
            set ti [complex_div [list [expr {-[lindex $probe 0]}] [expr {-[lindex $probe 1]}]] [complex_add $probe {1 0}]]
            set loop [complex_div [complex_add [complex_mul $tv $ti] {-1 0}] [complex_add [complex_add $tv $ti] {2 0}]]
            lassign $loop re im
            set magnitude [expr {hypot($re, $im)}]
            lappend magnitudes $magnitude
            lappend gains [expr {20 * log10($magnitude)}]
            lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
        }
        set phases [chart::unwrap $phases]
        incr column 9

        # Unity-gain crossing and margin, checked against the run's own figure
        set crossing [chart::falling_cross $frequencies $magnitudes 1.0]
        set margin [expr {180 + [chart::value_at $frequencies $phases $crossing]}]
        set printed [chart::read_figure $log $figure]
        chart::say [format "%s: unity gain at %.3f MHz, margin %.2f deg, %s %.2f deg in the log" \
            $name [expr {$crossing / 1e6}] $margin $figure $printed]
        if {abs($margin - $printed) > 0.5} {
            error "the margin of $name differs from $figure in $log by more than 0.5 deg"
        }

        # Keep the curves, and mark the crossing with the margin as a bar above -180 deg
        set colour [lindex $chart::palette $index]
        set text [format "%s, %.1f MHz, margin %.1f deg" $name [expr {$crossing / 1e6}] $margin]
        dict set data gain_$state [chart::rows $frequencies $gains]
        dict set data phase_$state [chart::rows $frequencies $phases]
        lappend gain_plots "@gain_$state@ using 1:2 with lines linewidth 1.5 linecolor rgb \"$colour\" title \"$text\""
        lappend phase_plots "@phase_$state@ using 1:2 with lines linewidth 1.5 linecolor rgb \"$colour\" title \"$name\""
        append marks [format "set arrow %d from %g, -180 to %g, %g nohead linewidth 3 linecolor rgb \"%s\"\n" \
            [expr {$index + 1}] $crossing $crossing [expr {$margin - 180}] $colour]
        incr index
    }

    # Draw gain over phase
    set script [string map [list %TITLE% "Loop gain, $label" %GAIN% [join $gain_plots ", "] \
        %PHASE% [join $phase_plots ", "] %MARKS% $marks] {
        set multiplot layout 2,1 title "%TITLE%"
        set grid
        set logscale x
        set xrange [1e3:1e9]
        set format x "%.0s%c"
        set key bottom left
        set ylabel "Loop gain (dB)"
        plot %GAIN%, 0 with lines linecolor rgb "#7f7f7f" notitle
        set xlabel "Frequency (Hz)"
        set ylabel "Loop phase (deg), margin as a bar"
        %MARKS%
        plot %PHASE%, -180 with lines linecolor rgb "#7f7f7f" notitle
        unset multiplot
    }]
    chart::render $png $script $data
} message]} {
    puts stderr "loop.tcl: $message"
    exit 1
}

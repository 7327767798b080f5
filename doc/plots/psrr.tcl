# Jarcap supply rejection figure

source [file join [file dirname [file normalize [info script]]] chart.tcl]

set usage "usage: tclsh doc/plots/psrr.tcl RUN_FOLDER LABEL ?PNG?"
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr $usage
    exit 1
}
lassign $argv folder label png
if {$png eq ""} {
    set png doc/jarcap_psrr.png
}

# Levels in the deck's column order, and the rows' limits
set levels {
    0 "code 0, OUT 0.30 V"
    128 "code 128, OUT 0.80 V"
    255 "code 255, OUT 1.296 V"
}
set limits {10e3 50 1e6 15}

if {[catch {
    set rows [chart::read_columns [file join $folder psrr_out.txt] 9 40]
    set log [file join $folder run.log]
    set frequencies [lmap row $rows {lindex $row 0}]
    if {[lindex $frequencies 0] > 1.01e3 || [lindex $frequencies end] < 0.99e7} {
        error "psrr_out.txt spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, 1 kHz to 10 MHz expected"
    }

    # Rejection of each level, checked against the run's own figures
    set data {}
    set plots {}
    set column 1
    set index 0
    foreach {code name} $levels {
        set rejection [lmap row $rows {
            expr {-20 * log10(hypot([lindex $row $column], [lindex $row [expr {$column + 1}]]))}
        }]
        foreach {frequency tag} {10e3 10k 1e6 1m} {
            set value [chart::value_at $frequencies $rejection $frequency]
            set printed [chart::read_figure $log psrr_${tag}_code${code}_db]
            chart::say [format "%s: %.2f dB at %s Hz, psrr_%s_code%d_db %.2f dB in the log" \
                $name $value [format %g $frequency] $tag $code $printed]
            if {abs($value - $printed) > 0.1} {
                error "the rejection of $name differs from psrr_${tag}_code${code}_db in $log by more than 0.1 dB"
            }
        }
        dict set data code$code [chart::rows $frequencies $rejection]
        lappend plots "@code$code@ using 1:2 with lines linewidth 1.5 linecolor rgb \"[lindex $chart::palette $index]\" title \"$name\""
        incr column 3
        incr index
    }

    # Draw the three levels with the rows' limits as points
    set marks ""
    set number 0
    foreach {frequency limit} $limits {
        incr number
        append marks [format "set label %d \"limit %g dB\" at %g, %g point pointtype 7 linecolor rgb \"#7f7f7f\" offset 1, -0.5\n" \
            $number $limit $frequency $limit]
    }
    set script [string map [list %TITLE% "Supply rejection, $label" %PLOTS% [join $plots ", "] %MARKS% $marks] {
        set title "%TITLE%"
        set grid
        set logscale x
        set xrange [1e3:1e7]
        set format x "%.0s%c"
        set key bottom left
        set xlabel "Frequency (Hz)"
        set yrange [10:*]
        set ylabel "PSRR, VDD to OUT (dB)"
        %MARKS%
        plot %PLOTS%
    }]
    chart::render $png $script $data {900 480}
} message]} {
    puts stderr "psrr.tcl: $message"
    exit 1
}

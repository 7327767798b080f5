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
    set series {}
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
                $name $value [plot::si $frequency] $tag $code $printed]
            if {abs($value - $printed) > 0.1} {
                error "the rejection of $name differs from psrr_${tag}_code${code}_db in $log by more than 0.1 dB"
            }
        }
        lappend series [dict create label $name x $frequencies y $rejection colour [lindex $chart::palette $index]]
        incr column 3
        incr index
    }

    # Draw the three levels with the rows' limits
    set vlines {}
    set dots {}
    foreach {frequency limit} $limits {
        lappend vlines $frequency $chart::muted "limit $limit dB"
        lappend dots $frequency $limit $chart::muted
    }
    chart::write_png $png chart::draw -title "Supply rejection, $label" -xlabel "Frequency (Hz)" -logx 1 \
        -panels [list [dict create ylabel "PSRR, VDD to OUT (dB)" series $series vlines $vlines dots $dots legend sw]]
} message]} {
    puts stderr "psrr.tcl: $message"
    exit 1
}

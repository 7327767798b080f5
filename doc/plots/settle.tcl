# Jarcap full-scale settling figure

source [file join [file dirname [file normalize [info script]]] chart.tcl]

set usage "usage: tclsh doc/plots/settle.tcl RUN_FOLDER LABEL ?PNG?"
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr $usage
    exit 1
}
lassign $argv folder label png
if {$png eq ""} {
    set png doc/jarcap_settle.png
}

# Window around the falling CLK edge, and the band
set before_ns 100
set after_ns 900
set band_mv [expr {0.5 * 1000.0 / 256}]
set limit_ns 450

if {[catch {
    # Read the curve and the measurement's own edge, final value and settling time
    set rows [chart::read_columns [file join $folder settle_out.txt] 2 1000]
    set log [file join $folder run.log]
    set tclk [chart::read_figure $log tclk]
    set vfinal [chart::read_figure $log vfinal]
    set t_settle [chart::read_figure $log t_settle_ns]
    chart::say [format "CLK falls at %.2f ns, final value %.5f V, t_settle_ns %.1f in %s" \
        [expr {$tclk * 1e9}] $vfinal $t_settle $log]

    # Keep the window, in ns from the edge
    set times {}
    set out {}
    set error_mv {}
    set last_outside ""
    foreach row $rows {
        lassign $row time volts
        set ns [expr {($time - $tclk) * 1e9}]
        if {$ns > 0 && abs($volts - $vfinal) * 1e3 > $band_mv} {
            set last_outside $ns
        }
        if {$ns < -$before_ns || $ns > $after_ns} {
            continue
        }
        lappend times $ns
        lappend out $volts
        lappend error_mv [expr {($volts - $vfinal) * 1e3}]
    }
    if {[lindex $times end] < $after_ns - 10} {
        error "[file join $folder settle_out.txt] ends [format %.0f [lindex $times end]] ns after CLK falls,\
            $after_ns ns needed"
    }
    chart::say [format "last sample outside the band at %.1f ns, %d samples in the window" $last_outside [llength $times]]

    # Draw the step over its error against the band
    set script [string map [list %TITLE% "Full-scale settling, $label" %BEFORE% $before_ns %AFTER% $after_ns \
        %BAND% $band_mv %SETTLE% $t_settle %SETTLE_TEXT% [format "%.0f ns" $t_settle] %LIMIT% $limit_ns] {
        set multiplot layout 2,1 title "%TITLE%"
        set grid
        set key top right
        set xrange [-%BEFORE%:%AFTER%]
        set ylabel "OUT (V), code 0 to 255"
        plot @out@ using 1:2 with lines linewidth 1.5 linecolor rgb "#1f4e9a" title "OUT"
        set xlabel "Time from the falling CLK edge (ns)"
        set ylabel "OUT minus final value (mV), 0.5 LSB band dashed"
        set yrange [-10:10]
        set arrow 1 from %SETTLE%, graph 0 to %SETTLE%, graph 1 nohead linecolor rgb "#c0392b"
        set label 1 "%SETTLE_TEXT%" at %SETTLE%, graph 0.92 offset 0.5, 0 textcolor rgb "#c0392b"
        set arrow 2 from %LIMIT%, graph 0 to %LIMIT%, graph 1 nohead linecolor rgb "#7f7f7f" dashtype 2
        set label 2 "limit %LIMIT% ns" at %LIMIT%, graph 0.92 offset 0.5, 0 textcolor rgb "#7f7f7f"
        plot @error@ using 1:2 with lines linewidth 1.5 linecolor rgb "#1f4e9a" title "error", \
            %BAND% with lines dashtype 2 linecolor rgb "#c0392b" notitle, \
            -%BAND% with lines dashtype 2 linecolor rgb "#c0392b" notitle
        unset multiplot
    }]
    chart::render $png $script [dict create out [chart::rows $times $out] error [chart::rows $times $error_mv]]
} message]} {
    puts stderr "settle.tcl: $message"
    exit 1
}

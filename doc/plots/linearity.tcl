# Jarcap DNL and INL figure

source [file join [file dirname [file normalize [info script]]] chart.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools linearity.tcl]

set usage "usage: tclsh doc/plots/linearity.tcl RECORD LABEL ?PNG?"
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr $usage
    exit 1
}
lassign $argv record label png
if {$png eq ""} {
    set png doc/jarcap_linearity.png
}

if {[catch {
    # Read the record and profile it
    set volts [linearity::read $record]
    chart::say "read [llength $volts] codes from $record"
    lassign [linearity::profile $volts] dnl inl
    lassign [linearity::worst $dnl 1] dnl_code dnl_worst
    lassign [linearity::worst $inl 0] inl_code inl_worst
    chart::say [format "worst DNL %.4f LSB at code %d, worst INL %.4f LSB at code %d" \
        $dnl_worst $dnl_code $inl_worst $inl_code]

    # Draw DNL over INL, with the rows' limits as guides
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes $code
    }
    set script [string map [list %TITLE% "DNL and INL, $label"] {
        set multiplot layout 2,1 title "%TITLE%"
        set grid
        set xrange [0:255]
        set ylabel "DNL (LSB)"
        plot @dnl@ using 1:2 with steps linewidth 1.2 linecolor rgb "#1f4e9a" title "DNL", \
            0.5 with lines dashtype 2 linecolor rgb "#1f4e9a" notitle, \
            -0.5 with lines dashtype 2 linecolor rgb "#1f4e9a" notitle
        set xlabel "Code"
        set ylabel "INL (LSB)"
        plot @inl@ using 1:2 with lines linewidth 1.2 linecolor rgb "#c0392b" title "INL", \
            1 with lines dashtype 2 linecolor rgb "#c0392b" notitle, \
            -1 with lines dashtype 2 linecolor rgb "#c0392b" notitle
        unset multiplot
    }]
    chart::render $png $script [dict create dnl [chart::rows [lrange $codes 1 end] $dnl] inl [chart::rows $codes $inl]]
} message]} {
    puts stderr "linearity.tcl: $message"
    exit 1
}

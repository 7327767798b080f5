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
    set blue [lindex $chart::palette 0]
    set red [lindex $chart::palette 1]
    chart::write_png $png chart::draw -title "DNL and INL, $label" -xlabel "Code" -panels [list \
        [dict create ylabel "DNL (LSB)" guides [list -0.5 $blue 0.5 $blue] \
            series [list [dict create label DNL x [lrange $codes 1 end] y $dnl colour $blue]]] \
        [dict create ylabel "INL (LSB)" guides [list -1 $red 1 $red] \
            series [list [dict create label INL x $codes y $inl colour $red]]]]
} message]} {
    puts stderr "linearity.tcl: $message"
    exit 1
}

# Sequencer gap measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Set deck parameters, given as name value pairs
proc gap_params {values} {
    set edits {}
    foreach {name value} $values {
        lappend edits "\\m$name=\[^ \]+" "$name=$value"
    }
    return $edits
}

set gaps_names {gap_min_ns gap_ph1e_ph1_ns gap_ph1_ph2_ns gap_ph2_seln_ns gap_ph2_ph1e_ns gap_ph2_ph1_ns}

test measure-seq-gaps-1 {known gaps, smallest in the middle phase} -body {
    measure::expect [measure::run seq_gaps_edges.spice] {
        gap_min_ns 3 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph1_ph2_ns 4 0.01 gap_ph2_seln_ns 5 0.01
        gap_ph2_ph1e_ns 6 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01 sel_overlap_v 0 0.001
    }
} -result ok

test measure-seq-gaps-2 {smallest gaps in the first phase, longest PH2D delay in the last} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {extra1 0 extra2 0.5n extra3 1n}]]
    measure::expect $result {
        gap_min_ns 3 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph1_ph2_ns 4 0.01 gap_ph2_seln_ns 5 0.01
        gap_ph2_ph1e_ns 6 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01
    }
} -result ok

test measure-seq-gaps-3 {smallest gaps in the last phase, longest PH2D delay in the first} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {extra1 1n extra2 0.5n extra3 0}]]
    measure::expect $result {
        gap_min_ns 3 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph1_ph2_ns 4 0.01 gap_ph2_seln_ns 5 0.01
        gap_ph2_ph1e_ns 6 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01
    }
} -result ok

test measure-seq-gaps-4 {smallest gap the last of the five} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {g5 2n}]]
    measure::expect $result {gap_min_ns 2 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph2_ph1_ns 2 0.01}
} -result ok

test measure-seq-gaps-5 {smallest gap in the middle of the five} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {g3 1.5n}]]
    measure::expect $result {gap_min_ns 1.5 0.01 gap_ph2_seln_ns 1.5 0.01}
} -result ok

test measure-seq-gaps-6 {PH2 rising before PH1 falls gives a negative gap} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {g2 -1.5n}]]
    measure::expect $result {gap_min_ns -1.5 0.01 gap_ph1_ph2_ns -1.5 0.01}
} -result ok

test measure-seq-gaps-7 {PH1E rising before PH2 falls gives a negative gap} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {g4 -1n}]]
    measure::expect $result {gap_min_ns -1 0.01 gap_ph2_ph1e_ns -1 0.01}
} -result ok

test measure-seq-gaps-8 {SELN on another bit} -body {
    set result [measure::run seq_gaps_edges.spice {{ seln3 seln_2 } { seln6 seln_2 } {^Vseln6 seln6 } {Vseln3 seln3 }
        {^Eselp3 selp3 } {Eselp6 selp6 } {^Vselp6 selp6 } {Vselp3 selp3 }}]
    measure::expect $result {gap_ph2_seln_ns 5 0.01 sel_overlap_v 0 0.001}
} -result ok

test measure-seq-gaps-9 {SELN half on while its SELP is high} -body {
    set result [measure::run seq_gaps_edges.spice {{^Vseln7 seln7 0 0} {Vseln7 seln7 0 0.6}}]
    measure::expect $result {sel_overlap_v 0.6 0.001 gap_min_ns 3 0.01}
} -result ok

test measure-seq-gaps-10 {missing PH2 pulse in the last phase is refused} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {ph2_last 0}]]
    measure::refused $result "amplify phase 3 is missing" $gaps_names
} -result ok

test measure-seq-gaps-11 {missing PH2D is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^let gaps_ph2d = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" $gaps_names
} -result ok

test measure-seq-gaps-12 {missing SELN line is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Vseln5 .*$} {}}]
    measure::refused $result "no SELN5 or SELP5" $gaps_names
} -result ok

test measure-seq-gaps-13 {run that stops before the last phase ends is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^tran 0.1n 4.2u} {tran 0.1n 3.9u}}]
    measure::refused $result "amplify phase 3 is missing" $gaps_names
} -result ok

cleanupTests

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

test measure-seq-gaps-1 {known gaps, smallest in the second phase} -body {
    measure::expect [measure::run seq_gaps_edges.spice] {
        gap_min_ns 3 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph1_ph2_ns 4 0.01 gap_ph2_seln_ns 5 0.01
        gap_ph2_ph1e_ns 6 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01 sel_overlap_v 0 0.001
        sel_errors 0 0 idd_ua 40 0.1
    }
} -result ok

test measure-seq-gaps-2 {smallest gaps in the first phase, longest PH2D delay in the last} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {extra1 0 extra2 0.5n extra3 0.5n extra4 1n}]]
    measure::expect $result {
        gap_min_ns 3 0.01 gap_ph1e_ph1_ns 3 0.01 gap_ph1_ph2_ns 4 0.01 gap_ph2_seln_ns 5 0.01
        gap_ph2_ph1e_ns 6 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01
    }
} -result ok

test measure-seq-gaps-3 {smallest gaps in the last phase, longest PH2D delay in the first} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {extra1 1n extra2 0.5n extra3 0.5n extra4 0}]]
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

test measure-seq-gaps-8 {code moved to other bits, selects with it} -body {
    set result [measure::run seq_gaps_edges.spice {{^Xd3 d3 } {Xd3 d6 } {^Xd6 d6 } {Xd6 d3 }}]
    measure::expect $result {gap_ph2_seln_ns 5 0.01 sel_overlap_v 0 0.001 sel_errors 0 0}
} -result ok

test measure-seq-gaps-9 {SELN half on while its SELP is high} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bseln7 seln7 0 v = } {Bseln7 seln7 0 v = 0.6 + }}]
    measure::expect $result {sel_overlap_v 0.6 0.001 gap_min_ns 3 0.01 sel_errors 3 0}
} -result ok

test measure-seq-gaps-10 {missing PH2 pulse in the last phase is refused} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {ph2_last 0}]]
    measure::refused $result "amplify phase 4 from 3.5005E-06 s holds no PH2 pulse" \
        [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-11 {missing PH2D is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^let gaps_ph2d = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-12 {missing SELN line is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bseln5 .*$} {}}]
    measure::refused $result "no SELN5 or SELP5" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-13 {run that stops before the last phase ends is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^tran 0.1n 4.2u} {tran 0.1n 3.9u}}]
    measure::refused $result "amplify phase 4 is missing its CLK rise" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-14 {clock with no early pulses gives the same answers} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {early 0}]]
    measure::expect $result {gap_min_ns 3 0.01 gap_ph2_ph1_ns 7 0.01 ph2d_delay_ns 12.5 0.01 sel_errors 0 0}
} -result ok

test measure-seq-gaps-15 {missing PH2 pulse in a middle phase is refused} -body {
    set result [measure::run seq_gaps_edges.spice [gap_params {ph2_second 0.6}]]
    measure::refused $result "amplify phase 2 from 1.5005E-06 s holds no PH2 pulse" \
        [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-16 {SELN of bits 1 and 2 swapped} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bseln2 seln2 0 v = v\(d2\)} {Bseln2 seln2 0 v = v(d1)}
        {^Bseln1 seln1 0 v = v\(d1\)} {Bseln1 seln1 0 v = v(d2)}}]
    measure::expect $result {sel_errors 4 0 gap_min_ns 3 0.01}
} -result ok

test measure-seq-gaps-17 {SELP of bit 0 stuck high} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bselp0 selp0 0 v = .*$} {Bselp0 selp0 0 v = 1.8}}]
    measure::expect $result {sel_errors 3 0 sel_overlap_v 1.8 0.001}
} -result ok

test measure-seq-gaps-18 {SELN of bit 3 stuck low} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bseln3 seln3 0 v = .*$} {Bseln3 seln3 0 v = 0}}]
    measure::expect $result {sel_errors 1 0 gap_min_ns 3 0.01}
} -result ok

test measure-seq-gaps-22 {phase with no SELN rising is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Bseln7 seln7 0 v = .*$} {Bseln7 seln7 0 v = 0}}]
    measure::refused $result "an edge of amplify phase 4 is missing" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-19 {two D bits in one pattern are refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Xd5 d5 code_bit w2=1$} {Xd5 d5 code_bit w1=1 w2=1}}]
    measure::refused $result "D4 and D5 take one pattern" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-20 {D bit held high is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Xd7 d7 code_bit w4=1$} {Xd7 d7 code_bit w1=1 w2=1 w3=1 w4=1}}]
    measure::refused $result "D7 does not take both levels" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-21 {missing D line is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^Xd6 .*$} {} {^Bseln6 .*$} {Bseln6 seln6 0 v = 0}
        {^Bselp6 .*$} {Bselp6 selp6 0 v = 1.8}}]
    measure::refused $result "no D6 vector" [concat $gaps_names sel_errors]
} -result ok

test measure-seq-gaps-23 {two phases are too few to walk the bits} -body {
    set result [measure::run seq_gaps_edges.spice {{gaps_phases = 4} {gaps_phases = 2}}]
    measure::refused $result "D0 does not take both levels" [concat $gaps_names sel_errors idd_ua]
} -result ok

test measure-seq-gaps-24 {missing supply current is refused} -body {
    set result [measure::run seq_gaps_edges.spice {{^let gaps_current = .*$} {}}]
    measure::refused $result "must be vectors of the current plot" [concat $gaps_names sel_errors idd_ua]
} -result ok

cleanupTests

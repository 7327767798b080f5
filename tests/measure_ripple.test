# Supply ripple measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Set deck parameters, given as name value pairs
proc ripple_params {values} {
    set edits {}
    foreach {name value} $values {
        lappend edits "\\m$name=\[^ \]+" "$name=$value"
    }
    return $edits
}

test measure-ripple-1 {worst end change last and negative, worst settled peak first and positive} -body {
    measure::expect [measure::run ripple_steps.spice] {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

test measure-ripple-2 {worst end change first and positive, worst settled peak last and negative} -body {
    set edits [ripple_params {end11 1.1m end22 -0.09m bump11 0.3m bump22 -1.6m}]
    measure::expect [measure::run ripple_steps.spice $edits] {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

test measure-ripple-3 {worst end change first and negative, worst settled peak last and positive} -body {
    set edits [ripple_params {end11 -1.1m end22 0.09m bump11 0.3m bump22 1.6m}]
    measure::expect [measure::run ripple_steps.spice $edits] {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

test measure-ripple-4 {worst end change last and positive, worst settled peak first and negative} -body {
    set edits [ripple_params {end22 1.1m bump11 -1.6m}]
    measure::expect [measure::run ripple_steps.spice $edits] {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

test measure-ripple-5 {end change larger than every bump is the settled peak too} -body {
    set edits [ripple_params {end21 2.4m}]
    measure::expect [measure::run ripple_steps.spice $edits] {disturb_mv 2.4 0.001 disturb_settled_mv 2.4 0.001}
} -result ok

test measure-ripple-6 {clean tail 3 mV above the end sample until 400 ns leaves the bump out} -body {
    set result [measure::run ripple_steps.spice [ripple_params {tail 3m}]]
    measure::expect $result {disturb_mv 1.1 0.001 disturb_settled_mv 1.1 0.001}
} -result ok

test measure-ripple-7 {clean tail 1.5 mV above the end sample keeps the bump in} -body {
    set result [measure::run ripple_steps.spice [ripple_params {tail 1.5m}]]
    measure::expect $result {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

test measure-ripple-8 {single ripple run is refused} -body {
    set result [measure::run ripple_steps.spice {{^set ripple_runs = \( \$ripple_runs \$curplot \)} {}}]
    measure::refused $result "two or more runs" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-9 {missing clean run is refused} -body {
    set result [measure::run ripple_steps.spice {{^set ripple_clean = .*$} {}}]
    measure::refused $result "must be set" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-10 {ripple run without OUT is refused} -body {
    set edits {{^let ripple_out = v\(out\)(\n.*\n.*\n.*\nset ripple_runs = \( \$curplot)} {\1}}
    set result [measure::run ripple_steps.spice $edits]
    measure::refused $result "lacks ripple_out" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-11 {clean run that ends inside amplify is refused} -body {
    set result [measure::run ripple_steps.spice {{^(alterparam run=0\nreset\ntran 1n) 3.01u} {\1 2.9u}}]
    measure::refused $result "ends inside the amplify window" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-12 {ripple run shorter than the clean run is refused} -body {
    set result [measure::run ripple_steps.spice {{^(alterparam run=2\nreset\ntran 1n) 3.01u} {\1 2.9u}}]
    measure::refused $result "does not cover" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-13 {judged window without a PH2 pulse is refused} -body {
    set result [measure::run ripple_steps.spice [ripple_params {ph2_third 5u}]]
    measure::refused $result "no PH2 pulse in the amplify window from 2.5005" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-14 {ripple run without a PH2 pulse in a judged window is refused} -body {
    set result [measure::run ripple_steps.spice [ripple_params {ph2_third {{run == 2 ? 5u : 2.51u}}}]]
    measure::refused $result "no PH2 pulse in the ripple plot" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-15 {no VDD edge 20 ns before the end of amplify is refused} -body {
    set late [measure::run ripple_steps.spice [ripple_params {edge1 400n}]]
    set early [measure::run ripple_steps.spice [ripple_params {edge1 490n}]]
    list [measure::refused $late "no ripple run puts its last VDD edge" {disturb_mv disturb_settled_mv}] \
        [measure::refused $early "no ripple run puts its last VDD edge" {disturb_mv disturb_settled_mv}]
} -result {ok ok}

test measure-ripple-16 {both ripple runs at the same phase are refused} -body {
    set result [measure::run ripple_steps.spice [ripple_params {edge2 479n}]]
    measure::refused $result "at the same phase" {disturb_mv disturb_settled_mv}
} -result ok

test measure-ripple-17 {missing PH2 or VDD vector is refused} -body {
    set clean [measure::run ripple_steps.spice {{^(let ripple_ph2 = v\(ph2\)\nset ripple_clean)} {set ripple_clean}}]
    set vdd [measure::run ripple_steps.spice {{^let ripple_vdd = .*$} {}}]
    list [measure::refused $clean "lacks ripple_out, ripple_clk or ripple_ph2" {disturb_mv disturb_settled_mv}] \
        [measure::refused $vdd "lacks ripple_out, ripple_ph2 or ripple_vdd" {disturb_mv disturb_settled_mv}]
} -result {ok ok}

test measure-ripple-18 {one judged window, the last} -body {
    set edits [concat {{^set ripple_from = 1u} {set ripple_from = 2u}} [ripple_params {bump22 1.6m}]]
    measure::expect [measure::run ripple_steps.spice $edits] {disturb_mv 1.1 0.001 disturb_settled_mv 1.6 0.001}
} -result ok

cleanupTests

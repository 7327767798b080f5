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
    set result [measure::run ripple_steps.spice {{^let ripple_out = v\(out\)(\nlet ripple_clk = v\(clk\)\nset ripple_runs = \( \$curplot)} {\1}}]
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

cleanupTests

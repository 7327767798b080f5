# Supply rejection measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] cases measure_run.tcl]

# Rejection in dB of a high-pass of gain 0.5 and corner 1 MHz
proc high_pass_rejection {frequency} {
    set ratio [expr {$frequency / 1e6}]
    expr {-20 * log10(0.5 * $ratio / sqrt(1 + $ratio * $ratio))}
}
set hp_10k [high_pass_rejection 10e3]
set hp_1m [high_pass_rejection 1e6]

test measure-psrr-1 {code 0 the worst at 10 kHz, code 255 the worst at 1 MHz} -body {
    measure::expect [measure::run psrr_gains.spice] [list \
        psrr_10k_code0_db 45 0.01 psrr_10k_code128_db 50 0.01 psrr_10k_code255_db $hp_10k 0.01 \
        psrr_1m_code255_db $hp_1m 0.01 psrr_10k_db 45 0.01 psrr_1m_db $hp_1m 0.01]
} -result ok

test measure-psrr-2 {code 255 the worst at 10 kHz, code 0 the worst at 1 MHz} -body {
    set edits {{flat0=-45 hp0=0} {flat0=-200 hp0=0.5} {flat255=-200 hp255=0.5} {flat255=-45 hp255=0}}
    measure::expect [measure::run psrr_gains.spice $edits] [list \
        psrr_10k_code0_db $hp_10k 0.01 psrr_1m_code0_db $hp_1m 0.01 psrr_10k_code255_db 45 0.01 \
        psrr_10k_db 45 0.01 psrr_1m_db $hp_1m 0.01]
} -result ok

test measure-psrr-3 {code 128 the worst at both frequencies} -body {
    set result [measure::run psrr_gains.spice {{flat128=-50} {flat128=-8}}]
    measure::expect $result [list psrr_10k_db 8 0.01 psrr_1m_db 8 0.01]
} -result ok

test measure-psrr-4 {missing code 255 path is refused} -body {
    set result [measure::run psrr_gains.spice {{^Xcode255 .*$} {}}]
    measure::refused $result "has no supply gain" {psrr_10k_db psrr_1m_db}
} -result ok

test measure-psrr-5 {sweep that stops below 1 MHz is refused} -body {
    set result [measure::run psrr_gains.spice {{^ac dec 10 1k 10meg} {ac dec 10 1k 100k}}]
    measure::refused $result "has no supply gain" {psrr_10k_db psrr_1m_db}
} -result ok

cleanupTests

Jarcap code-128 error after auto-zero: one reset and one amplify
.include spice/jarcap_dac.spice
.include bench/harness.spice
.include bench/phase_harness.spice

* Supply
Vdd vdd 0 {vdd}

* Reset until 500 ns, then amplify code 128 until the rising edge at 1 us
Vone one 0 pwl(0 0 {500n + phase_code - phase_edge/2} 0 {500n + phase_code + phase_edge/2} {vdd})
Vzero zero 0 0

Xh vdd one zero zero zero zero zero zero zero out jarcap_phase_harness

.control
save v(out) v(xh.vcm)
tran 1n 1u

* Hand OUT and VCM to the measurement
let code128_out = v(out)
let code128_vcm = v(xh.vcm)
.endc
.include bench/measure/code128.spice
.end

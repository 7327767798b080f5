Jarcap code-128 error after auto-zero: one reset and one amplify
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Reset until 500 ns, then amplify at code 128 until the rising edge at 1 us
Vclk clk_in 0 pwl(0 0 250n 0 251n {vdd} 500n {vdd} 501n 0 1u 0 1.001u {vdd})
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0
Vone one_in 0 {vdd}
Vzero zero_in 0 0

Xh vdd vbuf clk_in rst_in pd_in one_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in out jarcap_harness

.control
save v(out) v(xh.vcm)
tran 1n 1u

* Hand OUT and VCM to the measurement
let code128_out = v(out)
let code128_vcm = v(xh.vcm)
.endc
.include bench/measure/code128.spice
.end

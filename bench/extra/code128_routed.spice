Jarcap code-128 error on the routed sequencer
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start the sequencer so that the first amplify starts at the CLK fall at 500 ns, at code 128
Xstart clk_in rst_in jarcap_bench_start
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

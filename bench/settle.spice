Jarcap settling: one reset, then code 255 held in amplify for 3 us
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Reset until 500 ns, then amplify for 3 us at code 255
Vclk clk_in 0 pwl(0 0 250n 0 251n {vdd} 500n {vdd} 501n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0
Vcode code_in 0 {vdd}

Xh vdd vbuf clk_in rst_in pd_in code_in code_in code_in code_in code_in code_in code_in code_in out jarcap_harness

.control
save v(out) v(xh.clk) v(xh.xdut.s)
tran 1n 3.5u

* Hand OUT, CLK at the DAC pin and the summing node to the measurement
let settle_out = v(out)
let settle_clk = v(xh.clk)
let settle_s = v(xh.xdut.s)
set settle_final = 3.499u
wrdata settle_out.txt v(out)
.endc
.include bench/measure/settle.spice
.end

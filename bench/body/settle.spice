.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Keep the default solver
* With KLU the operating point failed outright at ss_cold at one mismatch seed, where the default solver converges.

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start with reset and the wake count, and amplify from the CLK fall at 500 ns
* CLK is held low from 750 ns on, so amplify lasts until the end of the run at code 255.
Xstart clk_start rst_in jarcap_bench_start
Bclk clk_in 0 v = time < 750n ? v(clk_start) : 0
Vpd pd_in 0 0
Vcode code_in 0 {vdd}

Xh vdd vbuf clk_in rst_in pd_in code_in code_in code_in code_in code_in code_in code_in code_in out jarcap_harness

.control
save v(out) v(xh.clk) v(xh.xdut.s) v(xh.xdut.ph2)
tran 1n 3.5u

* Hand OUT, CLK at the DAC pin, the summing node and PH2 to the measurement
let settle_out = v(out)
let settle_clk = v(xh.clk)
let settle_s = v(xh.xdut.s)
let settle_ph2 = v(xh.xdut.ph2)
set settle_final = 3.499u
wrdata settle_out.txt v(out)
.endc
.include bench/measure/settle.spice

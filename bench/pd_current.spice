Jarcap supply current in power-down, clocked at 1 MHz
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver, at
* function's relative tolerance of 1e-3, which moved this deck's figures by a few uV or ns against 1e-4
.option klu reltol=1e-3

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* PD high from the start with CLK running, RST_N high and code 170
Vclk clk_in 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
Vrst rst_in 0 {vdd}
Vpd pd_in 0 {vdd}
Vone one_in 0 {vdd}
Vzero zero_in 0 0

Xh vdd vbuf clk_in rst_in pd_in one_in zero_in one_in zero_in one_in zero_in one_in zero_in out jarcap_harness

.control
save i(vdd) v(xh.clk) v(xh.pd) v(xh.xdut.ph2)
tran 5n 4u

* Hand the supply current, the DAC's CLK and PD, and PH2 to the measurement
* The mean is taken from 2 us, because an operating point that fails falls back to a transient one and
* leaves the first microsecond unsettled.
let pd_supply = i(vdd)
let pd_clk = v(xh.clk)
let pd_pd = v(xh.pd)
let pd_ph2 = v(xh.xdut.ph2)
.endc
.include bench/measure/pd_current.spice
.end

Jarcap supply current, clocked at 1 MHz
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver, at
* function's relative tolerance of 1e-3, which moved this deck's figures by a few uV or ns against 1e-4
.option klu reltol=1e-3

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start with reset and the wake count, then amplify from 500 ns at 1 MHz
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0

* Alternate codes 85 and 170 on the rising edges, so every bit switches
Vodd odd_in 0 pulse(0 {vdd} 0 1n 1n 999n 2u)
Veven even_in 0 pulse({vdd} 0 0 1n 1n 999n 2u)

Xh vdd vbuf clk_in rst_in pd_in odd_in even_in odd_in even_in odd_in even_in odd_in even_in out jarcap_harness

.control
save i(vdd) v(out) v(xh.clk) v(xh.xdut.ph2)
tran 5n 5.1u

* Hand the supply current, CLK at the DAC pin and PH2 to the measurement, with four periods after the first amplify
let supply_current = i(vdd)
let supply_clk = v(xh.clk)
let supply_ph2 = v(xh.xdut.ph2)
set supply_periods = 4
.endc
.include bench/measure/supply.spice
.end

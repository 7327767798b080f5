Jarcap supply current, clocked at 1 MHz
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock with alternating codes 85 and 170, so every bit switches
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0
Vodd odd_in 0 pulse(0 {vdd} 0 1n 1n 999n 2u)
Veven even_in 0 pulse({vdd} 0 0 1n 1n 999n 2u)

Xh vdd vbuf clk_in rst_in pd_in odd_in even_in odd_in even_in odd_in even_in odd_in even_in out jarcap_harness

.control
save i(vdd) v(out)
tran 5n 6u

* Hand the supply current to the measurement
let supply_current = i(vdd)
.endc
.include bench/measure/supply.spice
.end

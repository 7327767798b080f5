Jarcap function: codes 0 1 64 127 128 192 254 255, one per clock
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock high for reset, low for amplify; codes change on the rising edge
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0
Vd7 d7_in 0 pwl(0 0 4u 0 4.001u {vdd})
Vd6 d6_in 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd})
Vd5 d5_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd4 d4_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd3 d3_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd2 d2_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd1 d1_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vd0 d0_in 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})

Xh vdd vbuf clk_in rst_in pd_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in out jarcap_harness

.control
save v(out) v(xh.xdut.s)
tran 5n 8u
.endc
.include bench/measure/function.spice
.end

Jarcap wake: PD raised in amplify and released between CLK edges, code 255
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock high for reset, low for amplify
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vcode code_in 0 {vdd}

* PD from the middle of the second amplify for 2.1 us, released 150 ns before a rising edge
* The release sits near the end of a CLK low phase, so the wake count of four rising edges is as short as it
* can be and the first amplify after it starts 3.65 us after PD falls.
Vpd pd_in 0 pwl(0 0 1.75u 0 1.751u {vdd} 3.85u {vdd} 3.851u 0)

Xh vdd vbuf clk_in rst_in pd_in code_in code_in code_in code_in code_in code_in code_in code_in out jarcap_harness

.control
save v(out) v(xh.vcm) v(xh.clk) v(xh.pd) v(xh.xdut.ph2) i(vdd)
tran 5n 8.01u

* Hand OUT, VCM, the DAC's CLK, PD and PH2 and the supply current to the measurement
let wake_out = v(out)
let wake_vcm = v(xh.vcm)
let wake_clk = v(xh.clk)
let wake_pd = v(xh.pd)
let wake_ph2 = v(xh.xdut.ph2)
let wake_supply = i(vdd)
set wake_code = 255
.endc
.include bench/measure/wake.spice
.end

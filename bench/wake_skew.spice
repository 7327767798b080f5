Jarcap wake skew: RST_N released 500 and 250 ns after PD, code 255
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver
.option klu

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock high for reset, low for amplify, from the start
Vclk clk_in 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
Vcode code_in 0 {vdd}

* Hold PD high and RST_N low from power-up, then raise both together in the middle of an amplify phase
* RST_N is the later release, 50 ns before a rising CLK edge each time, so the wake count is as short as it
* can be. PD falls half a CLK period before it in the first case, in the CLK high phase, and a quarter period
* before it in the second.
Vpd pd_in 0 pwl(0 {vdd} 450n {vdd} 451n 0 5750n 0 5751n {vdd} 6700n {vdd} 6701n 0)
Vrst rst_in 0 pwl(0 0 950n 0 951n {vdd} 5750n {vdd} 5751n 0 6950n 0 6951n {vdd})

Xh vdd vbuf clk_in rst_in pd_in code_in code_in code_in code_in code_in code_in code_in code_in out jarcap_harness

.control
save v(out) v(xh.vcm) v(xh.clk) v(xh.rst_n) v(xh.pd) v(xh.xdut.ph2) i(vdd)
tran 5n 11.01u

* Hand the DAC's pins, PH2 and the supply current to the measurement
let wake_out = v(out)
let wake_vcm = v(xh.vcm)
let wake_clk = v(xh.clk)
let wake_rst = v(xh.rst_n)
let wake_pd = v(xh.pd)
let wake_ph2 = v(xh.xdut.ph2)
let wake_supply = i(vdd)
set wake_code = 255
.endc
.include bench/measure/wake.spice
.end

* Jarcap wake run, shared by the wake and wake_skew decks
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver, at
* function's relative tolerance of 1e-3, which moved this deck's figures by a few uV or ns against 1e-4
.option klu reltol=1e-3

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock high for reset, low for amplify, from the start
Vclk clk_in 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
Vcode code_in 0 {vdd}

* Hold RST_N low from power-up, and pull it low again with PD in the middle of an amplify phase
* The deck that includes this run sets PD, which rises with RST_N and is released before it or with it.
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

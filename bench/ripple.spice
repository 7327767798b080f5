Jarcap supply ripple: 50 mVpp 1 MHz square on VDD at code 128
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supply with ripple in series, edges 20 ns before each phase ends
Vdd vdd_dc 0 {vdd}
Vrip vdd vdd_dc pulse(-25m 25m 479n 2n 2n 498n 1u)
Vbuf vbuf 0 {vdd}

* Clock and code 128
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0
Vone one_in 0 {vdd}
Vzero zero_in 0 0

Xh vdd vbuf clk_in rst_in pd_in one_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in out jarcap_harness

.control
save v(out) v(xh.clk)

* Ripple edges 20 ns before each phase ends
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
set ripple_runs = ( $curplot )

* Ripple edges 200 ns into each phase
alter @vrip[pulse] = [ -25m 25m 199n 2n 2n 498n 1u ]
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
set ripple_runs = ( $ripple_runs $curplot )

* Clean run
alter @vrip[pulse] = [ 0 0 199n 2n 2n 498n 1u ]
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
set ripple_clean = $curplot

* Compare the second and third amplify phases, the first being held in reset
set ripple_from = 1u
.endc
.include bench/measure/ripple.spice
.end

Jarcap supply ripple: 50 mVpp 1 MHz square on VDD at code 128
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver, at
* function's relative tolerance of 1e-3, which moved this deck's figures by a few uV or ns against 1e-4
.option klu reltol=1e-3

* Supply with ripple in series, edges 20 ns before each phase ends
Vdd vdd_dc 0 {vdd}
Vrip vdd vdd_dc pulse(-25m 25m 479n 2n 2n 498n 1u)
Vbuf vbuf 0 {vdd}

* Start the clock and release RST_N, code 128
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0
Vone one_in 0 {vdd}
Vzero zero_in 0 0

Xh vdd vbuf clk_in rst_in pd_in one_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in out jarcap_harness

.control
save v(out) v(vdd) v(xh.clk) v(xh.xdut.ph2)

* Ripple edges 20 ns before each phase ends
* Each run ends just after the first amplify, from 500 ns to 1 us, whose reset before it is a whole phase.
tran 1n 1.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
let ripple_ph2 = v(xh.xdut.ph2)
let ripple_vdd = v(vdd)
set ripple_runs = ( $curplot )

* Ripple edges 200 ns into each phase
alter @vrip[pulse] = [ -25m 25m 199n 2n 2n 498n 1u ]
tran 1n 1.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
let ripple_ph2 = v(xh.xdut.ph2)
let ripple_vdd = v(vdd)
set ripple_runs = ( $ripple_runs $curplot )

* Clean run
alter @vrip[pulse] = [ 0 0 199n 2n 2n 498n 1u ]
tran 1n 1.01u
let ripple_out = v(out)
let ripple_clk = v(xh.clk)
let ripple_ph2 = v(xh.xdut.ph2)
set ripple_clean = $curplot

* Judge the amplify phases after the early CLK pulses of the bench start
set ripple_from = 400n
.endc
.include bench/measure/ripple.spice
.end

Jarcap supply ripple: 50 mVpp 1 MHz square on VDD at code 128
.include spice/jarcap_dac.spice
.include build/seq/jarcap_seq.spice
.include bench/harness.spice

* Supply with ripple in series, edges 200 ns into reset and amplify
Vdd vdd_dc 0 {vdd}
Vrip vdd vdd_dc pulse(-25m 25m 200n 2n 2n 498n 1u)
Vbuf vbuf 0 {vdd}

* Clock and code 128
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vone one_in 0 {vdd}
Vzero zero_in 0 0

Xh vdd vbuf clk_in rst_in one_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in out jarcap_harness

.control
save v(out)

* Run with ripple, then clean
tran 1n 3u
alter @vrip[pulse] = [ 0 0 200n 2n 2n 498n 1u ]
tran 1n 3u

* Put both runs on one time grid
linearize v(out)
let clean = v(out)
setplot tran1
linearize v(out)

* Compare OUT in the second and third amplify phases
let window = ((time ge 1.5u) & (time le 2u)) | ((time ge 2.5u) & (time le 3u))
let difference = abs(v(out) - tran3.clean) * window
let disturb_mv = vecmax(difference) * 1000
echo "disturb_mv = $&disturb_mv"
.endc
.end

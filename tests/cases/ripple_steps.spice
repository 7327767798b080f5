Ripple measurement on OUT waveforms of known difference from a clean run
.param run=0 tail=0 ph2_third=2.51u edge1=479n edge2=199n
.param end11=0.09m end12=-0.2m end21=0.5m end22=-1.1m
.param bump11=1.6m bump12=-0.8m bump21=0.4m bump22=0.3m

* CLK at the DAC pin, falling at 500.5 ns and rising at 1000.5 ns in each period
Vclk clk 0 pulse(1.8 0 500n 1n 1n 499n 1u)

* PH2 10 ns after each CLK fall until 1 ns before the CLK rise
Vph2 ph2 0 pwl(0 0 0.51u 0 0.511u 1.8 0.999u 1.8 1u 0 1.51u 0 1.511u 1.8 1.999u 1.8 2u 0
+ {ph2_third} 0 {ph2_third+1n} 1.8 {ph2_third+489n} 1.8 {ph2_third+490n} 0)

* VDD of the ripple runs, with its edges edge1 or edge2 into each period, flat in the clean run
Vvdd vdd 0 pulse({run > 0 ? 1.775 : 1.8} {run > 0 ? 1.825 : 1.8} {run == 1 ? edge1 : edge2} 2n 2n 498n 1u)

* Clean OUT: 0.3 V in reset, a dip to 0.25 V, a ramp to 0.8 V plus tail, and 0.8 V from 400 ns
.subckt clean_window A B start=0 tail=0
Vwindow A B pwl(0 0 {start+5n} 0 {start+11n} -50m {start+200n} {0.5+tail} {start+400n} {0.5+tail}
+ {start+401n} 0.5 {start+501n} 0.5 {start+506n} 0)
.ends clean_window

* Change made by the ripple: a kick 12 ns into amplify, a bump 350 ns in, and a level through the end
.subckt ripple_change A B start=0 kick=0 bump=0 level=0
Vchange A B pwl(0 0 {start+10n} 0 {start+12n} {kick} {start+14n} 0 {start+349n} 0 {start+350n} {bump}
+ {start+390n} {bump} {start+391n} 0 {start+480n} 0 {start+481n} {level} {start+498n} {level} {start+499n} 0)
.ends ripple_change

* OUT as the sum of the clean waveform and the change of this run
* The first window lies before ripple_from, so its large change must not count.
Vreset n0 0 0.3
Xclean0 n1 n0 clean_window start=500n tail={tail}
Xclean1 n2 n1 clean_window start=1.5u tail={tail}
Xclean2 n3 n2 clean_window start=2.5u tail={tail}
Xchange0 n4 n3 ripple_change start=500n kick={run > 0 ? 5m : 0} bump={run > 0 ? 5m : 0} level={run > 0 ? 5m : 0}
Xchange1 n5 n4 ripple_change start=1.5u kick={run > 0 ? 17m : 0}
+ bump={run == 1 ? bump11 : run == 2 ? bump21 : 0} level={run == 1 ? end11 : run == 2 ? end21 : 0}
Xchange2 out n5 ripple_change start=2.5u kick={run > 0 ? -17m : 0}
+ bump={run == 1 ? bump12 : run == 2 ? bump22 : 0} level={run == 1 ? end12 : run == 2 ? end22 : 0}
Rload out 0 1k

.control
save v(out) v(clk) v(ph2) v(vdd)

* First ripple run
alterparam run=1
reset
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(clk)
let ripple_ph2 = v(ph2)
let ripple_vdd = v(vdd)
set ripple_runs = ( $curplot )

* Second ripple run
alterparam run=2
reset
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(clk)
let ripple_ph2 = v(ph2)
let ripple_vdd = v(vdd)
set ripple_runs = ( $ripple_runs $curplot )

* Clean run
alterparam run=0
reset
tran 1n 3.01u
let ripple_out = v(out)
let ripple_clk = v(clk)
let ripple_ph2 = v(ph2)
set ripple_clean = $curplot
set ripple_from = 1u
.endc
.include bench/measure/ripple.spice
.end

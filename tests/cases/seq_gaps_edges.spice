Sequencer gap measurement on phase edges of known timing
.param g1=3n g2=4n g3=5n g4=6n g5=7n lag=2.5n extra1=0.5n extra2=0 extra3=1n ph2_last=1.8

* Supply and CLK as in the bench, CLK falling through 0.9 V at 500.5 ns and rising at 1000.5 ns
Vdd vdd 0 1.8
Vclk clk 0 pulse(1.8 0 500n 1n 1n 499n 1u)

* Edges of one amplify phase, 0.2 ns each, timed from the CLK fall at start
* PH1E falls 1 ns after CLK falls, and PH2 falls 1 ns after CLK rises.
.subckt amplify_edges ph1e_a ph1e_b ph1_a ph1_b ph2_a ph2_b ph2d_a ph2d_b seln_a seln_b
+ start=0 g1=0 g2=0 g3=0 g4=0 g5=0 lag=0 high=1.8
.param f1={start+1n} f2={f1+g1} r2={f2+g2} f3={start+501n} r4={f3+g4} r5={f3+g5}
Vph1e ph1e_a ph1e_b pwl(0 0 {f1-0.1n} 0 {f1+0.1n} -1.8 {r4-0.1n} -1.8 {r4+0.1n} 0)
Vph1 ph1_a ph1_b pwl(0 0 {f2-0.1n} 0 {f2+0.1n} -1.8 {r5-0.1n} -1.8 {r5+0.1n} 0)
Vph2 ph2_a ph2_b pwl(0 0 {r2-0.1n} 0 {r2+0.1n} {high} {f3-0.1n} {high} {f3+0.1n} 0)
Vph2d ph2d_a ph2d_b pwl(0 0 {r2+lag-0.1n} 0 {r2+lag+0.1n} 1.8 {f3-0.1n} 1.8 {f3+0.1n} 0)
Vseln seln_a seln_b pwl(0 0 {r2+g3-0.1n} 0 {r2+g3+0.1n} 1.8 {f3-0.1n} 1.8 {f3+0.1n} 0)
.ends amplify_edges

* Three amplify phases after the first CLK fall, each with its own extra on every gap
Vph1e_reset ph1e_0 0 1.8
Vph1_reset ph1_0 0 1.8
Xphase1 ph1e_1 ph1e_0 ph1_1 ph1_0 ph2_1 0 ph2d_1 0 seln_1 0 amplify_edges start=1.5005u
+ g1={g1+extra1} g2={g2+extra1} g3={g3+extra1} g4={g4+extra1} g5={g5+extra1} lag={lag}
Xphase2 ph1e_2 ph1e_1 ph1_2 ph1_1 ph2_2 ph2_1 ph2d_2 ph2d_1 seln_2 seln_1 amplify_edges start=2.5005u
+ g1={g1+extra2} g2={g2+extra2} g3={g3+extra2} g4={g4+extra2} g5={g5+extra2} lag={lag}
Xphase3 ph1e ph1e_2 ph1 ph1_2 ph2 ph2_2 ph2d ph2d_2 seln3 seln_2 amplify_edges start=3.5005u
+ g1={g1+extra3} g2={g2+extra3} g3={g3+extra3} g4={g4+extra3} g5={g5+extra3} lag={lag} high={ph2_last}

* Code with bit 3 alone set: SELP3 follows PH1, the other SELP lines stay high and SELN lines low
Eselp3 selp3 0 ph1 0 1
Vselp7 selp7 0 1.8
Vselp6 selp6 0 1.8
Vselp5 selp5 0 1.8
Vselp4 selp4 0 1.8
Vselp2 selp2 0 1.8
Vselp1 selp1 0 1.8
Vselp0 selp0 0 1.8
Vseln7 seln7 0 0
Vseln6 seln6 0 0
Vseln5 seln5 0 0
Vseln4 seln4 0 0
Vseln2 seln2 0 0
Vseln1 seln1 0 0
Vseln0 seln0 0 0

.control
save all
tran 0.1n 4.2u
let gaps_ph2d = v(ph2d)
set gaps_phases = 3
set gaps_skip = 1
.endc
.include bench/measure/seq_gaps.spice
.end

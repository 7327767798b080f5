Sequencer gap measurement on phase edges of known timing
.param g1=3n g2=4n g3=5n g4=6n g5=7n lag=2.5n extra1=0.5n extra2=0 extra3=1n extra4=0.5n
.param ph2_second=1.8 ph2_last=1.8 early=1

* Supply and CLK as the bench start gives them: three 10 ns pulses from 170 ns, high from 250 ns, then CLK falling
* through 0.9 V at 500.5 ns and rising at 1000.5 ns. With early=0 CLK stays low until 250 ns.
Vdd vdd 0 1.8

* Supply current of 10 uA, 300 uA more for 100 ns of every period from 1.2 us, and 1 mA until 900 ns
Ibase vdd 0 10u
Ipulse vdd 0 pulse(0 300u 1.2u 1n 1n 99n 1u)
Ifirst vdd 0 pwl(0 1m 900n 1m 901n 0)
Vclk clk clk_early pulse(1.8 0 500n 1n 1n 499n 1u)
Vclk_early clk_early 0 pwl(0 -1.8 170n -1.8 171n {-1.8+1.8*early} 180n {-1.8+1.8*early} 181n -1.8
+ 190n -1.8 191n {-1.8+1.8*early} 200n {-1.8+1.8*early} 201n -1.8 210n -1.8 211n {-1.8+1.8*early}
+ 220n {-1.8+1.8*early} 221n -1.8 250n -1.8 251n 0)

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

* Four amplify phases from the CLK fall at 500 ns, each with its own extra on every gap
Vph1e_reset ph1e_0 0 1.8
Vph1_reset ph1_0 0 1.8
Xphase1 ph1e_1 ph1e_0 ph1_1 ph1_0 ph2_1 0 ph2d_1 0 seln_1 0 amplify_edges start=0.5005u
+ g1={g1+extra1} g2={g2+extra1} g3={g3+extra1} g4={g4+extra1} g5={g5+extra1} lag={lag}
Xphase2 ph1e_2 ph1e_1 ph1_2 ph1_1 ph2_2 ph2_1 ph2d_2 ph2d_1 seln_2 seln_1 amplify_edges start=1.5005u
+ g1={g1+extra2} g2={g2+extra2} g3={g3+extra2} g4={g4+extra2} g5={g5+extra2} lag={lag} high={ph2_second}
Xphase3 ph1e_3 ph1e_2 ph1_3 ph1_2 ph2_3 ph2_2 ph2d_3 ph2d_2 seln_3 seln_2 amplify_edges start=2.5005u
+ g1={g1+extra3} g2={g2+extra3} g3={g3+extra3} g4={g4+extra3} g5={g5+extra3} lag={lag}
Xphase4 ph1e ph1e_3 ph1 ph1_3 ph2 ph2_3 ph2d ph2d_3 seln_edge seln_3 amplify_edges start=3.5005u
+ g1={g1+extra4} g2={g2+extra4} g3={g3+extra4} g4={g4+extra4} g5={g5+extra4} lag={lag} high={ph2_last}

* One D bit over the four phases, w1 to w4, changing 200 ns into each reset
.subckt code_bit D w1=0 w2=0 w3=0 w4=0
Vbit D 0 pwl(0 {w1*1.8} 1.2u {w1*1.8} 1.201u {w2*1.8} 2.2u {w2*1.8} 2.201u {w3*1.8} 3.2u {w3*1.8}
+ 3.201u {w4*1.8})
.ends code_bit

* Codes 0x55, 0x33, 0x0F and 0x80
Xd7 d7 code_bit w4=1
Xd6 d6 code_bit w1=1
Xd5 d5 code_bit w2=1
Xd4 d4 code_bit w1=1 w2=1
Xd3 d3 code_bit w3=1
Xd2 d2 code_bit w1=1 w3=1
Xd1 d1 code_bit w2=1 w3=1
Xd0 d0 code_bit w1=1 w2=1 w3=1

* Selects as the sequencer makes them: SELN = D & PH2D edge, SELP = ~D | PH1
Bseln7 seln7 0 v = v(d7) * v(seln_edge) / 1.8
Bseln6 seln6 0 v = v(d6) * v(seln_edge) / 1.8
Bseln5 seln5 0 v = v(d5) * v(seln_edge) / 1.8
Bseln4 seln4 0 v = v(d4) * v(seln_edge) / 1.8
Bseln3 seln3 0 v = v(d3) * v(seln_edge) / 1.8
Bseln2 seln2 0 v = v(d2) * v(seln_edge) / 1.8
Bseln1 seln1 0 v = v(d1) * v(seln_edge) / 1.8
Bseln0 seln0 0 v = v(d0) * v(seln_edge) / 1.8
Bselp7 selp7 0 v = max(1.8 - v(d7), v(ph1))
Bselp6 selp6 0 v = max(1.8 - v(d6), v(ph1))
Bselp5 selp5 0 v = max(1.8 - v(d5), v(ph1))
Bselp4 selp4 0 v = max(1.8 - v(d4), v(ph1))
Bselp3 selp3 0 v = max(1.8 - v(d3), v(ph1))
Bselp2 selp2 0 v = max(1.8 - v(d2), v(ph1))
Bselp1 selp1 0 v = max(1.8 - v(d1), v(ph1))
Bselp0 selp0 0 v = max(1.8 - v(d0), v(ph1))

.control
save all
tran 0.1n 4.2u
let gaps_ph2d = v(ph2d)
let gaps_current = i(vdd)
set gaps_phases = 4
.endc
.include bench/measure/seq_gaps.spice
.end

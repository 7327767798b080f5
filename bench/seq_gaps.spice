Jarcap sequencer phase gaps and selects
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, which takes the sequencer's edges about 1.5 times faster than the default solver
.option klu

* Supply the sequencer and the input buffers apart
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start with reset and the wake count, then amplify from 500 ns at 1 MHz, with PD low
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0

* One data bit over the four amplify phases, w1 to w4, changing on the rising edges at 1 us to 3 us
.subckt gaps_bit D w1=0 w2=0 w3=0 w4=0
Vbit D 0 pwl(0 {w1*vdd} 1u {w1*vdd} 1.001u {w2*vdd} 2u {w2*vdd} 2.001u {w3*vdd} 3u {w3*vdd} 3.001u {w4*vdd})
.ends gaps_bit

* Walk the code through 0x55, 0x33, 0x0F and 0x80, so every bit is 0 and 1 in a pattern of its own
Xd7 d7_in gaps_bit w4=1
Xd6 d6_in gaps_bit w1=1
Xd5 d5_in gaps_bit w2=1
Xd4 d4_in gaps_bit w1=1 w2=1
Xd3 d3_in gaps_bit w3=1
Xd2 d2_in gaps_bit w1=1 w3=1
Xd1 d1_in gaps_bit w2=1 w3=1
Xd0 d0_in gaps_bit w1=1 w2=1 w3=1

* Buffer the inputs through kit cells
Xb_clk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xb_rst rst_in 0 0 vbuf vbuf rst_n sky130_fd_sc_hd__buf_2
Xb_pd pd_in 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xb_d7 d7_in 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xb_d6 d6_in 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xb_d5 d5_in 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xb_d4 d4_in 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xb_d3 d3_in 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xb_d2 d2_in 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xb_d1 d1_in 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xb_d0 d0_in 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2

* Place the sequencer
Xdut clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 ph1e ph1 ph2
+ selp7 selp6 selp5 selp4 selp3 selp2 selp1 selp0
+ seln7 seln6 seln5 seln4 seln3 seln2 seln1 seln0 vdd 0 jarcap_seq

* Load the phases and selects
Cph1e ph1e 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cselp7 selp7 0 10f
Cselp6 selp6 0 10f
Cselp5 selp5 0 10f
Cselp4 selp4 0 10f
Cselp3 selp3 0 10f
Cselp2 selp2 0 10f
Cselp1 selp1 0 10f
Cselp0 selp0 0 10f
Cseln7 seln7 0 10f
Cseln6 seln6 0 10f
Cseln5 seln5 0 10f
Cseln4 seln4 0 10f
Cseln3 seln3 0 10f
Cseln2 seln2 0 10f
Cseln1 seln1 0 10f
Cseln0 seln0 0 10f

.control
* Cap the step at 5 ns rather than 1 ns, which costs a sixth more. The cell edges set the step near every edge, and
* the gaps read within 2 ps of the 1 ns runs.
save i(vdd) v(vdd) v(clk) v(ph1e) v(ph1) v(ph2) v(xdut.ph2d)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(selp7) v(selp6) v(selp5) v(selp4) v(selp3) v(selp2) v(selp1) v(selp0)
+ v(seln7) v(seln6) v(seln5) v(seln4) v(seln3) v(seln2) v(seln1) v(seln0)
tran 5n 4.1u

* Hand PH2D, the supply current and the number of amplify phases to the measurement
let gaps_ph2d = v(xdut.ph2d)
let gaps_current = i(vdd)
set gaps_phases = 4
.endc
.include bench/measure/seq_gaps.spice
.end

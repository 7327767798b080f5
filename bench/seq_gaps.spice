Jarcap sequencer phase gaps
.include build/flow/jarcap_seq.spice

* Supply the sequencer and the input buffers apart
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Drive clock and reset, and hold PD low
* RST_N rises at 200 ns, so the enable is set at the 1 us rising edge and the
* low phase at 0.5 us stays in reset.
Vclk clk_in 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0

* Step the code through 0x3C, 0xB5, 0x6A and 0xFF on the rising CLK edges
Vd7 d7_in 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
Vd6 d6_in 0 pwl(0 0 1u 0 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u {vdd})
Vd5 d5_in 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd} 2u {vdd} 2.001u {vdd} 3u {vdd} 3.001u {vdd})
Vd4 d4_in 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
Vd3 d3_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u {vdd})
Vd2 d2_in 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
Vd1 d1_in 0 pwl(0 0 1u 0 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u {vdd})
Vd0 d0_in 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})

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
save i(vdd) v(vdd) v(clk) v(ph1e) v(ph1) v(ph2) v(xdut.ph2d)
+ v(selp7) v(selp6) v(selp5) v(selp4) v(selp3) v(selp2) v(selp1) v(selp0)
+ v(seln7) v(seln6) v(seln5) v(seln4) v(seln3) v(seln2) v(seln1) v(seln0)
tran 1n 4.2u

* Average the supply current over three whole periods
meas tran iavg avg i(vdd) from=1u to=4u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"

* Hand PH2D and the amplify phases to the measurement
* The CLK fall at 0.5 us is still in reset, so the three amplify phases start at the second.
let gaps_ph2d = v(xdut.ph2d)
set gaps_phases = 3
set gaps_skip = 1
.endc
.include bench/measure/seq_gaps.spice
.end

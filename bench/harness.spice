* Whole-DAC test harness

* References through 1 kOhm, kit buffers on the digital inputs, 2 pF next stage
.subckt jarcap_harness VDD VBUF CLK_IN RST_IN PD_IN D7_IN D6_IN D5_IN D4_IN D3_IN D2_IN D1_IN D0_IN OUT

* References through their 1 kOhm
Xrefs VREFP VREFN VCM jarcap_refs

* Digital inputs through kit buffers on the bench supply
Xbuf_clk CLK_IN 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_2
Xbuf_rst RST_IN 0 0 VBUF VBUF RST_N sky130_fd_sc_hd__buf_2
Xbuf_pd PD_IN 0 0 VBUF VBUF PD sky130_fd_sc_hd__buf_2
Xbuf_d7 D7_IN 0 0 VBUF VBUF D7 sky130_fd_sc_hd__buf_2
Xbuf_d6 D6_IN 0 0 VBUF VBUF D6 sky130_fd_sc_hd__buf_2
Xbuf_d5 D5_IN 0 0 VBUF VBUF D5 sky130_fd_sc_hd__buf_2
Xbuf_d4 D4_IN 0 0 VBUF VBUF D4 sky130_fd_sc_hd__buf_2
Xbuf_d3 D3_IN 0 0 VBUF VBUF D3 sky130_fd_sc_hd__buf_2
Xbuf_d2 D2_IN 0 0 VBUF VBUF D2 sky130_fd_sc_hd__buf_2
Xbuf_d1 D1_IN 0 0 VBUF VBUF D1 sky130_fd_sc_hd__buf_2
Xbuf_d0 D0_IN 0 0 VBUF VBUF D0 sky130_fd_sc_hd__buf_2

* Device under test and its next stage
Xdut VDD 0 VREFP VREFN VCM CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 OUT jarcap_dac
Cnext OUT 0 2p
.ends jarcap_harness

* Bench references, each through 1 kOhm
.subckt jarcap_refs VREFP VREFN VCM
Vrefp_src refp_src 0 1.3
Vrefn_src refn_src 0 0.3
Vvcm_src vcm_src 0 0.3
Rrefp refp_src VREFP 1k
Rrefn refn_src VREFN 1k
Rvcm vcm_src VCM 1k
.ends jarcap_refs

* Held control levels for the AC decks, through kit buffers on the DAC supply, with PD low
.subckt jarcap_held VDD PH1E PH1 PH2 SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD ph1e=0 ph1=0 ph2=1 code=0
Xb_pd 0 0 0 VDD VDD PD sky130_fd_sc_hd__buf_2
Vlev_ph1e lev_ph1e 0 {ph1e*vdd}
Vlev_ph1 lev_ph1 0 {ph1*vdd}
Vlev_ph2 lev_ph2 0 {ph2*vdd}
Xb_ph1e lev_ph1e 0 0 VDD VDD PH1E sky130_fd_sc_hd__buf_2
Xb_ph1 lev_ph1 0 0 VDD VDD PH1 sky130_fd_sc_hd__buf_2
Xb_ph2 lev_ph2 0 0 VDD VDD PH2 sky130_fd_sc_hd__buf_2
Xbit7 VDD SELP7 SELN7 jarcap_held_bit value={floor(code/128)-2*floor(code/256)} ph1={ph1} ph2={ph2}
Xbit6 VDD SELP6 SELN6 jarcap_held_bit value={floor(code/64)-2*floor(code/128)} ph1={ph1} ph2={ph2}
Xbit5 VDD SELP5 SELN5 jarcap_held_bit value={floor(code/32)-2*floor(code/64)} ph1={ph1} ph2={ph2}
Xbit4 VDD SELP4 SELN4 jarcap_held_bit value={floor(code/16)-2*floor(code/32)} ph1={ph1} ph2={ph2}
Xbit3 VDD SELP3 SELN3 jarcap_held_bit value={floor(code/8)-2*floor(code/16)} ph1={ph1} ph2={ph2}
Xbit2 VDD SELP2 SELN2 jarcap_held_bit value={floor(code/4)-2*floor(code/8)} ph1={ph1} ph2={ph2}
Xbit1 VDD SELP1 SELN1 jarcap_held_bit value={floor(code/2)-2*floor(code/4)} ph1={ph1} ph2={ph2}
Xbit0 VDD SELP0 SELN0 jarcap_held_bit value={code-2*floor(code/2)} ph1={ph1} ph2={ph2}
.ends jarcap_held

* One bit of held select levels: SELP = ~code | PH1, SELN = code & PH2
.subckt jarcap_held_bit VDD SELP SELN value=0 ph1=0 ph2=1
Vlev_p lev_p 0 {max(1-value, ph1)*vdd}
Vlev_n lev_n 0 {min(value, ph2)*vdd}
Xb_p lev_p 0 0 VDD VDD SELP sky130_fd_sc_hd__buf_2
Xb_n lev_n 0 0 VDD VDD SELN sky130_fd_sc_hd__buf_2
.ends jarcap_held_bit

* Bench start: RST_N and CLK for the decks that do not judge the wake
* RST_N low empties the wake count, so three short CLK pulses after its release give the count its first edges
* and the ordinary rising edge at 250 ns is the fourth. The op-amp stays in reset from 0 to 500 ns, amplify starts
* at the falling edge at 500 ns, and the clock runs at 1 MHz after it.
.subckt jarcap_bench_start CLK RST_N
Vrst RST_N 0 pwl(0 0 150n 0 151n {vdd})
Vclk CLK clk_early pulse({vdd} 0 500n 1n 1n 499n 1u)
Vclk_early clk_early 0 pwl(0 {-vdd} 170n {-vdd} 171n 0 180n 0 181n {-vdd} 190n {-vdd} 191n 0 200n 0
+ 201n {-vdd} 210n {-vdd} 211n 0 220n 0 221n {-vdd} 250n {-vdd} 251n 0)
.ends jarcap_bench_start

Jarcap sequencer phase gaps
.include build/seq/jarcap_seq.spice

* Supply the sequencer and the input buffers apart
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Drive clock and reset
* RST_N rises at 200 ns, so the enable is set at the 1 us rising edge and the
* low phase at 0.5 us stays in reset.
Vclk clk_in 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})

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
Xb_d7 d7_in 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xb_d6 d6_in 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xb_d5 d5_in 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xb_d4 d4_in 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xb_d3 d3_in 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xb_d2 d2_in 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xb_d1 d1_in 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xb_d0 d0_in 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2

* Place the sequencer
Xdut clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 ph1e ph1 ph2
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

let half = v(vdd)[0] / 2

* Track the highest SELN and the worst overlap of SELP and SELN
let seln_any = v(seln0)
let overlap = (v(seln0) + v(selp0) - abs(v(seln0) - v(selp0))) / 2
let bit = 1
while bit <= 7
  let seln_bit = v(seln$&bit)
  let selp_bit = v(selp$&bit)
  let seln_any = (seln_any + seln_bit + abs(seln_any - seln_bit)) / 2
  let both = (seln_bit + selp_bit - abs(seln_bit - selp_bit)) / 2
  let overlap = (overlap + both + abs(overlap - both)) / 2
  let bit = bit + 1
end

* Measure the gaps of the three amplify phases and keep the worst of each
* Every result is preset negative, because a failed meas keeps its old value.
let gap_ph1e_ph1 = 1
let gap_ph1_ph2 = 1
let gap_ph2_seln = 1
let gap_ph2_ph1e = 1
let gap_ph2_ph1 = 1
let ph2d_delay = 0
let phase = 1
while phase <= 3
  let clk_fall = phase + 1
  let g1 = -1
  let g2 = -1
  let g3 = -1
  let g4 = -1
  let g5 = -1
  let d = 1
  meas tran g1 trig v(ph1e) val=$&half fall=$&phase targ v(ph1) val=$&half fall=$&phase
  meas tran g2 trig v(ph1) val=$&half fall=$&phase targ v(ph2) val=$&half rise=$&phase
  meas tran g3 trig v(ph2) val=$&half rise=$&phase targ seln_any val=$&half rise=$&phase
  meas tran g4 trig v(ph2) val=$&half fall=$&phase targ v(ph1e) val=$&half rise=$&phase
  meas tran g5 trig v(ph2) val=$&half fall=$&phase targ v(ph1) val=$&half rise=$&phase
  meas tran d trig v(clk) val=$&half fall=$&clk_fall targ v(xdut.ph2d) val=$&half rise=$&phase
  let gap_ph1e_ph1 = (gap_ph1e_ph1 + g1 - abs(gap_ph1e_ph1 - g1)) / 2
  let gap_ph1_ph2 = (gap_ph1_ph2 + g2 - abs(gap_ph1_ph2 - g2)) / 2
  let gap_ph2_seln = (gap_ph2_seln + g3 - abs(gap_ph2_seln - g3)) / 2
  let gap_ph2_ph1e = (gap_ph2_ph1e + g4 - abs(gap_ph2_ph1e - g4)) / 2
  let gap_ph2_ph1 = (gap_ph2_ph1 + g5 - abs(gap_ph2_ph1 - g5)) / 2
  let ph2d_delay = (ph2d_delay + d + abs(ph2d_delay - d)) / 2
  let phase = phase + 1
end

let gap_min = gap_ph1e_ph1
let gap_min = (gap_min + gap_ph1_ph2 - abs(gap_min - gap_ph1_ph2)) / 2
let gap_min = (gap_min + gap_ph2_seln - abs(gap_min - gap_ph2_seln)) / 2
let gap_min = (gap_min + gap_ph2_ph1e - abs(gap_min - gap_ph2_ph1e)) / 2
let gap_min = (gap_min + gap_ph2_ph1 - abs(gap_min - gap_ph2_ph1)) / 2

let gap_min_ns = gap_min * 1e9
let gap_ph1e_ph1_ns = gap_ph1e_ph1 * 1e9
let gap_ph1_ph2_ns = gap_ph1_ph2 * 1e9
let gap_ph2_seln_ns = gap_ph2_seln * 1e9
let gap_ph2_ph1e_ns = gap_ph2_ph1e * 1e9
let gap_ph2_ph1_ns = gap_ph2_ph1 * 1e9
let ph2d_delay_ns = ph2d_delay * 1e9
let sel_overlap_v = vecmax(overlap)

* Average the supply current over three whole periods
meas tran iavg avg i(vdd) from=1u to=4u
let idd_ua = -iavg * 1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_ph1e_ph1_ns = $&gap_ph1e_ph1_ns"
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2_ns"
echo "gap_ph2_seln_ns = $&gap_ph2_seln_ns"
echo "gap_ph2_ph1e_ns = $&gap_ph2_ph1e_ns"
echo "gap_ph2_ph1_ns = $&gap_ph2_ph1_ns"
echo "ph2d_delay_ns = $&ph2d_delay_ns"
echo "sel_overlap_v = $&sel_overlap_v"
echo "idd_ua = $&idd_ua"
.endc
.end

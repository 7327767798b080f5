Jarcap routed sequencer edges under the core load
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start the sequencer, then code 255 for the amplify at 0.5 us, 0 at 1.5 us and 255 at 2.5 us
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0
Vd d_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})

Xh vdd vbuf clk_in rst_in pd_in d_in d_in d_in d_in d_in d_in d_in d_in out jarcap_harness

.control
save v(vdd) v(xh.xdut.ph1e) v(xh.xdut.ph1) v(xh.xdut.ph2) v(xh.xdut.xseq.ph2d) v(xh.xdut.seln7) v(xh.xdut.selp7)
+ v(xh.xdut.xseq.ph1e_raw) v(xh.xdut.xseq.ph1_raw) v(xh.xdut.xseq.ph2_raw) v(xh.xdut.xseq.ph2_on)
+ v(xh.xdut.xseq.code_7_)
tran 0.2n 2.56u
let half = v(vdd)[0] / 2

* Time each edge from the start of the bench's CLK edge: falls at 1.5 and 2.5 us, rise at 2 us
* Every time is preset to an impossible value, because a failed meas keeps its old value.
let t_code_fall = 1
let t_code_rise = 1
let t_ph1e_raw_fall = 1
let t_ph1_raw_fall = 1
let t_ph2_raw_rise = 1
let t_ph2_on_rise = 1
let t_ph2_raw_fall = 1
let t_ph2_on_fall = 1
let t_ph1e_raw_rise = 1
let t_ph1_raw_rise = 1
let t_ph1e_fall = 1
let t_ph1_fall = 1
let t_ph2_rise = 1
let t_ph2d_rise = 1
let t_seln_rise = 1
let t_selp_fall = 1
let t_ph2_fall = 1
let t_ph2d_fall = 1
let t_ph1e_rise = 1
let t_ph1_rise = 1
meas tran t_code_fall when v(xh.xdut.xseq.code_7_)=$&half fall=1 td=1.5u
meas tran t_code_rise when v(xh.xdut.xseq.code_7_)=$&half rise=1 td=2.5u
meas tran t_ph1e_raw_fall when v(xh.xdut.xseq.ph1e_raw)=$&half fall=1 td=2.5u
meas tran t_ph1_raw_fall when v(xh.xdut.xseq.ph1_raw)=$&half fall=1 td=2.5u
meas tran t_ph2_raw_rise when v(xh.xdut.xseq.ph2_raw)=$&half rise=1 td=2.5u
meas tran t_ph2_on_rise when v(xh.xdut.xseq.ph2_on)=$&half rise=1 td=2.5u
meas tran t_ph2_raw_fall when v(xh.xdut.xseq.ph2_raw)=$&half fall=1 td=2u
meas tran t_ph2_on_fall when v(xh.xdut.xseq.ph2_on)=$&half fall=1 td=2u
meas tran t_ph1e_raw_rise when v(xh.xdut.xseq.ph1e_raw)=$&half rise=1 td=2u
meas tran t_ph1_raw_rise when v(xh.xdut.xseq.ph1_raw)=$&half rise=1 td=2u
meas tran t_ph1e_fall when v(xh.xdut.ph1e)=$&half fall=1 td=2.5u
meas tran t_ph1_fall when v(xh.xdut.ph1)=$&half fall=1 td=2.5u
meas tran t_ph2_rise when v(xh.xdut.ph2)=$&half rise=1 td=2.5u
meas tran t_ph2d_rise when v(xh.xdut.xseq.ph2d)=$&half rise=1 td=2.5u
meas tran t_seln_rise when v(xh.xdut.seln7)=$&half rise=1 td=2.5u
meas tran t_selp_fall when v(xh.xdut.selp7)=$&half fall=1 td=2.5u
meas tran t_ph2_fall when v(xh.xdut.ph2)=$&half fall=1 td=2u
meas tran t_ph2d_fall when v(xh.xdut.xseq.ph2d)=$&half fall=1 td=2u
meas tran t_ph1e_rise when v(xh.xdut.ph1e)=$&half rise=1 td=2u
meas tran t_ph1_rise when v(xh.xdut.ph1)=$&half rise=1 td=2u

* Print each time in ns after its CLK edge
let found = vector(20)
let found[0] = t_code_fall - 1.5u
let found[1] = t_code_rise - 2.5u
let found[2] = t_ph1e_raw_fall - 2.5u
let found[3] = t_ph1_raw_fall - 2.5u
let found[4] = t_ph2_raw_rise - 2.5u
let found[5] = t_ph2_on_rise - 2.5u
let found[6] = t_ph2_raw_fall - 2u
let found[7] = t_ph2_on_fall - 2u
let found[8] = t_ph1e_raw_rise - 2u
let found[9] = t_ph1_raw_rise - 2u
let found[10] = t_ph1e_fall - 2.5u
let found[11] = t_ph1_fall - 2.5u
let found[12] = t_ph2_rise - 2.5u
let found[13] = t_ph2d_rise - 2.5u
let found[14] = t_seln_rise - 2.5u
let found[15] = t_selp_fall - 2.5u
let found[16] = t_ph2_fall - 2u
let found[17] = t_ph2d_fall - 2u
let found[18] = t_ph1e_rise - 2u
let found[19] = t_ph1_rise - 2u
if (vecmax(found) > 100n) | (vecmin(found) < 0)
  echo "harness_edges: an edge is missing"
  quit 1
end
let ns = found * 1e9
let code_fall_ns = ns[0]
let code_rise_ns = ns[1]
let ph1e_raw_fall_ns = ns[2]
let ph1_raw_fall_ns = ns[3]
let ph2_raw_rise_ns = ns[4]
let ph2_on_rise_ns = ns[5]
let ph2_raw_fall_ns = ns[6]
let ph2_on_fall_ns = ns[7]
let ph1e_raw_rise_ns = ns[8]
let ph1_raw_rise_ns = ns[9]
let ph1e_fall_ns = ns[10]
let ph1_fall_ns = ns[11]
let ph2_rise_ns = ns[12]
let ph2d_rise_ns = ns[13]
let seln_rise_ns = ns[14]
let selp_fall_ns = ns[15]
let ph2_fall_ns = ns[16]
let ph2d_fall_ns = ns[17]
let ph1e_rise_ns = ns[18]
let ph1_rise_ns = ns[19]
echo "code_fall_ns = $&code_fall_ns"
echo "code_rise_ns = $&code_rise_ns"
echo "ph1e_raw_fall_ns = $&ph1e_raw_fall_ns"
echo "ph1_raw_fall_ns = $&ph1_raw_fall_ns"
echo "ph2_raw_rise_ns = $&ph2_raw_rise_ns"
echo "ph2_on_rise_ns = $&ph2_on_rise_ns"
echo "ph2_raw_fall_ns = $&ph2_raw_fall_ns"
echo "ph2_on_fall_ns = $&ph2_on_fall_ns"
echo "ph1e_raw_rise_ns = $&ph1e_raw_rise_ns"
echo "ph1_raw_rise_ns = $&ph1_raw_rise_ns"
echo "ph1e_fall_ns = $&ph1e_fall_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "ph2d_rise_ns = $&ph2d_rise_ns"
echo "seln_rise_ns = $&seln_rise_ns"
echo "selp_fall_ns = $&selp_fall_ns"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "ph2d_fall_ns = $&ph2d_fall_ns"
echo "ph1e_rise_ns = $&ph1e_rise_ns"
echo "ph1_rise_ns = $&ph1_rise_ns"
.endc
.end

Jarcap settling: one reset, then code 255 held in amplify for 3 us
.include spice/jarcap_dac.spice
.include build/seq/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Reset until 500 ns, then amplify for 3 us at code 255
Vclk clk_in 0 pwl(0 0 250n 0 251n {vdd} 500n {vdd} 501n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vcode code_in 0 {vdd}

Xh vdd vbuf clk_in rst_in code_in code_in code_in code_in code_in code_in code_in code_in out jarcap_harness

.control
save v(out) v(vdd) v(xh.xdut.ph2) v(xh.xdut.s)
tran 1n 3.5u

* Time PH2 rises
meas tran vsupply find v(vdd) at=10n
let vhalf = vsupply / 2
meas tran tph2 when v(xh.xdut.ph2)=$&vhalf rise=1

* Take the final value 3 us into amplify and find the last exit from 0.5 LSB
meas tran vfinal find v(out) at=3.499u
let deviation = abs(v(out) - vfinal)
meas tran tband when deviation=1.95e-3 cross=last
meas tran smin min v(xh.xdut.s) from=500n to=3.5u

* Figures
let t_settle_ns = (tband - tph2) * 1e9
let s_min_mv = smin * 1000
echo "t_settle_ns = $&t_settle_ns"
echo "s_min_mv = $&s_min_mv"
.endc
.end

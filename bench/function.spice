Jarcap function: codes 0 1 15 51 85 127 128 255, one per clock
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Solve with KLU, at a relative tolerance of 1e-3
* About 1,300 time steps a clock follow the sequencer's edges, most of them in the 10 ns after each CLK edge. KLU
* took this deck from about 320 s to 200 s, and the looser tolerance takes it from about 250 s to 110 s, with OUT
* within 10 uV of the run at 1e-4 at every code and corner.
.option klu reltol=1e-3

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* One data bit over the eight clocks, w0 to w7, changing on the rising edges at 1 us to 7 us
.subckt function_bit D w0=0 w1=0 w2=0 w3=0 w4=0 w5=0 w6=0 w7=0
Vbit D 0 pwl(0 {w0*vdd} 1u {w0*vdd} 1.001u {w1*vdd} 2u {w1*vdd} 2.001u {w2*vdd} 3u {w2*vdd} 3.001u {w3*vdd}
+ 4u {w3*vdd} 4.001u {w4*vdd} 5u {w4*vdd} 5.001u {w5*vdd} 6u {w5*vdd} 6.001u {w6*vdd} 7u {w6*vdd}
+ 7.001u {w7*vdd})
.ends function_bit

* Start with reset and the wake count, then amplify from 500 ns at 1 MHz
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0

* Codes 0 1 15 51 85 127 128 255, so every bit has its own pattern
Xd7 d7_in function_bit w6=1 w7=1
Xd6 d6_in function_bit w4=1 w5=1 w7=1
Xd5 d5_in function_bit w3=1 w5=1 w7=1
Xd4 d4_in function_bit w3=1 w4=1 w5=1 w7=1
Xd3 d3_in function_bit w2=1 w5=1 w7=1
Xd2 d2_in function_bit w2=1 w4=1 w5=1 w7=1
Xd1 d1_in function_bit w2=1 w3=1 w5=1 w7=1
Xd0 d0_in function_bit w1=1 w2=1 w3=1 w4=1 w5=1 w7=1

Xh vdd vbuf clk_in rst_in pd_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in out jarcap_harness

.control
save v(out) v(xh.clk) v(xh.xdut.ph2)
tran 5n 8.02u

* Hand OUT, CLK at the DAC pin and PH2 to the measurement
let function_out = v(out)
let function_clk = v(xh.clk)
let function_ph2 = v(xh.xdut.ph2)
.endc
.include bench/measure/function.spice
.end

Jarcap agreement codes on the routed sequencer
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Start the sequencer so that the first amplify starts at the CLK fall at 500 ns
Xstart clk_in rst_in jarcap_bench_start
Vpd pd_in 0 0

* Step the code through 0 1 2 4 8 15 16 31 32 63 64 127 128 191 192 255 on the rising CLK edges, as agree does
Vd7 d7_in 0 pwl(0 0 12u 0 12.001u {vdd})
Vd6 d6_in 0 pwl(0 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd})
Vd5 d5_in 0 pwl(0 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd})
Vd4 d4_in 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd}
+ 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd})
Vd3 d3_in 0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd}
+ 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0
+ 15u 0 15.001u {vdd})
Vd2 d2_in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd}
+ 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd})
Vd1 d1_in 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd}
+ 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd})
Vd0 d0_in 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd}
+ 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 12u {vdd} 12.001u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd})

Xh vdd vbuf clk_in rst_in pd_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in out jarcap_harness

.control
save v(out)
tran 5n 16u

* Print OUT 3 ns before each rising clock edge against VREFN + code/256 V, under its code
* The error is printed in mV, because echo keeps only six digits.
* The sample is preset each time, because a failed meas keeps its old value.
compose codes values 0 1 2 4 8 15 16 31 32 63 64 127 128 191 192 255
let k = 0
while k < 16
  let tsample = 997e-9 + k * 1e-6
  let vsample = 1e30
  meas tran vsample find v(out) at=$&tsample
  if vsample > 1e29
    echo "agree_routed: no OUT sample at $&tsample s"
    quit 1
  end
  let code = codes[k]
  let err = (vsample - 0.3 - code / 256) * 1000
  echo "err_mv_$&code = $&err"
  let k = k + 1
end
.endc
.end

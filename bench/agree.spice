* Jarcap agreement: the whole DAC on transistors, one code a clock

* The code sources d7_in to d0_in come from bench/agree.tcl, one step a rising CLK edge.
.include spice/jarcap_dac.spice
.include build/flow/jarcap_seq.spice
.include bench/harness.spice

* Supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clock high for reset, low for amplify; codes change on the rising edge
Vclk clk_in clk_first pulse({vdd} 0 500n 1n 1n 499n 1u)
* Hold CLK low for the first 250 ns, so that RST_N is released before a rising edge
Vclk_first clk_first 0 pwl(0 {-vdd} 250n {-vdd} 251n 0)
Vrst rst_in 0 pwl(0 0 200n 0 201n {vdd})
Vpd pd_in 0 0

Xh vdd vbuf clk_in rst_in pd_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in out jarcap_harness

.control
save v(out)
tran 5n $agree_stop

* Hand over OUT 3 ns before each rising clock edge
* The sample is preset each time, because a failed meas keeps its old value.
let k = 0
while k < agree_clocks
  let tsample = 997e-9 + k * 1e-6
  let vsample = 1e30
  meas tran vsample find v(out) at=$&tsample
  if vsample > 1e29
    echo "agree: no OUT sample at $&tsample s"
    quit 1
  end
  let agree_out = vsample
  print agree_out
  let k = k + 1
end
.endc

* Jarcap agreement: the analog core from the phase harness, one code a clock

* The code sources code7 to code0 come from bench/agree.tcl, one step a CLK fall.
.include spice/jarcap_dac.spice
.include bench/harness.spice
.include bench/phase_harness.spice

* Solve at function's relative tolerance of 1e-3, which moved the transistor samples by at most 1.1 uV against 1e-4
.option reltol=1e-3

* Supply
Vdd vdd 0 {vdd}

* Reset until 500 ns, then amplify while CLK is low, one code a clock
Xh vdd code7 code6 code5 code4 code3 code2 code1 code0 out jarcap_phase_harness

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

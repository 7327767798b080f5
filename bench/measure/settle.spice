* Settling measurement

.control
* Check the inputs
if $?settle_final = 0
  echo "settle: settle_final is not set"
  quit 1
end
set inputs = "$?&settle_out$?&settle_clk$?&settle_s"
if $inputs ne 111
  echo "settle: settle_out, settle_clk and settle_s must be vectors of the current plot"
  quit 1
end

* Time the falling CLK edge at the DAC pin
let clk_half = vecmax(settle_clk) / 2
let tclk = -1
meas tran tclk when settle_clk=$&clk_half fall=1
if tclk < 0
  echo "settle: CLK never falls"
  quit 1
end

* Take the final value and find the last exit from 0.5 LSB
* Every result is preset to an impossible value, because a failed meas keeps its old value.
let vfinal = 1e30
meas tran vfinal find settle_out at=$settle_final
if vfinal > 1e29
  echo "settle: the run does not reach $settle_final s"
  quit 1
end
let deviation = abs(settle_out - vfinal)
let tband = -1
meas tran tband when deviation=1.95e-3 cross=last
if tband <= tclk
  echo "settle: OUT does not leave the 0.5 LSB band after CLK falls"
  quit 1
end
let smin = 1e30
meas tran smin min settle_s from=$&tclk
if smin > 1e29
  echo "settle: no summing-node minimum after CLK falls"
  quit 1
end

* Figures
let t_settle_ns = (tband - tclk) * 1e9
let s_min_mv = smin * 1000
echo "t_settle_ns = $&t_settle_ns"
echo "s_min_mv = $&s_min_mv"
.endc

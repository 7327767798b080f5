* Settling measurement

.control
* Check the inputs
if $?settle_final = 0
  echo "settle: settle_final is not set"
  quit 1
end
set inputs = "$?&settle_out$?&settle_clk$?&settle_s$?&settle_ph2"
if $inputs ne 1111
  echo "settle: settle_out, settle_clk, settle_s and settle_ph2 must be vectors of the current plot"
  quit 1
end
let half = vecmax(settle_clk) / 2

* Find amplify from PH2 rising and the CLK fall at the DAC pin just before it
* Early short CLK pulses that start no amplify fall before that one and are passed over.
* Every result is preset to an impossible value, because a failed meas keeps its old value.
let tph2 = -1
meas tran tph2 when settle_ph2=$&half rise=1
if tph2 < 0
  echo "settle: PH2 never rises"
  quit 1
end
let tclk = -1
let clk_at_ph2 = 1e30
meas tran tclk when settle_clk=$&half fall=last from=0 to=$&tph2
meas tran clk_at_ph2 find settle_clk at=$&tph2
if (tclk < 0) | (tph2 - tclk > 100n) | (clk_at_ph2 > half)
  echo "settle: PH2 rises at $&tph2 s at no falling CLK edge"
  quit 1
end

* Take the final value, with PH2 held high until then
let vfinal = 1e30
meas tran vfinal find settle_out at=$settle_final
if vfinal > 1e29
  echo "settle: the run does not reach $settle_final s"
  quit 1
end
let ph2_low = vecmax((settle_ph2 lt half) * (time gt tph2) * (time le $settle_final))
if ph2_low > 0
  echo "settle: PH2 falls before $settle_final s, so amplify is not held"
  quit 1
end

* Find the last exit from 0.5 LSB and the lowest summing node in amplify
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

* Wake measurement

.control
* Check the inputs
if $?wake_code = 0
  echo "wake: wake_code is not set"
  quit 1
end
set inputs = "$?&wake_out$?&wake_vcm$?&wake_clk$?&wake_pd$?&wake_ph2$?&wake_supply"
if $inputs ne 111111
  echo "wake: wake_out, wake_vcm, wake_clk, wake_pd, wake_ph2 and wake_supply must be vectors of the current plot"
  quit 1
end
let half = vecmax(wake_clk) / 2
let points = length(time)
let later = time[1, points - 1]
let clk_high = wake_clk gt half
let clk_rises = clk_high[1, points - 1] * (1 - clk_high[0, points - 2])
let clk_falls = clk_high[0, points - 2] * (1 - clk_high[1, points - 1])

* Count edges as the mean of a 0/1 vector times its length, rounded, because the product carries rounding error

* Time PD rising and then falling at the DAC pin
* Every edge and sample is preset to an impossible value, because a failed meas keeps its old value.
let tpd_rise = -1
meas tran tpd_rise when wake_pd=$&half rise=1
if tpd_rise < 0
  echo "wake: PD never rises"
  quit 1
end
let tpd = -1
meas tran tpd when wake_pd=$&half fall=1 td=$&tpd_rise
if tpd < 0
  echo "wake: PD never falls after it rises"
  quit 1
end

* Find the first amplify after PD falls, from PH2 rising and the CLK fall before it
let tph2 = -1
meas tran tph2 when wake_ph2=$&half rise=1 td=$&tpd
if tph2 < 0
  echo "wake: PH2 never rises after PD falls"
  quit 1
end
let falls_before = floor(mean(clk_falls * (later le tph2)) * (points - 1) + 0.5)
let tamp = -1
if falls_before >= 1
  meas tran tamp when wake_clk=$&half fall=$&falls_before
end
if (tamp <= tpd) | (tph2 - tamp > 100n)
  echo "wake: PH2 rises after PD falls at no falling CLK edge"
  quit 1
end
let wake_edges = floor(mean(clk_rises * (later gt tpd) * (later lt tamp)) * (points - 1) + 0.5)
if wake_edges < 4
  echo "wake: amplify starts after $&wake_edges rising CLK edges of the wake count"
  quit 1
end
let ph2_window = (time ge tpd) * (time le tamp)
if vecmax(wake_ph2 * ph2_window) > half
  echo "wake: PH2 is high between PD falling and the first amplify"
  quit 1
end

* Sample OUT 3 ns before the CLK rise that ends that amplify
let tend = -1
meas tran tend when wake_clk=$&half rise=1 td=$&tamp
if tend < 0
  echo "wake: the run ends inside the first amplify after PD falls"
  quit 1
end
let tsample = tend - 3n
let vsample = 1e30
meas tran vsample find wake_out at=$&tsample
if vsample > 1e29
  echo "wake: no OUT sample at $&tsample s"
  quit 1
end

* Sample OUT against VCM 10 ns before PD falls
let tpd_sample = tpd - 10n
let pd_out = 1e30
meas tran pd_out find wake_out at=$&tpd_sample
let pd_vcm = 1e30
meas tran pd_vcm find wake_vcm at=$&tpd_sample
if (pd_out > 1e29) | (pd_vcm > 1e29) | (tpd_sample <= tpd_rise)
  echo "wake: no OUT or VCM sample while PD is high"
  quit 1
end

* Take the final bias current from the reset phase before the first amplify
* Samples from 2 ns before each CLK edge to 20 ns after it are left out, because the logic draws its edge
* currents from the same supply.
let rises_before = floor(mean(clk_rises * (later lt tamp)) * (points - 1) + 0.5)
let treset = -1
meas tran treset when wake_clk=$&half rise=$&rises_before
let final_from = treset + 20n
let final_to = tamp - 2n
let ifinal = 1e30
if (treset > tpd) & (final_to > final_from)
  meas tran ifinal avg wake_supply from=$&final_from to=$&final_to
end
if ifinal > 1e29
  echo "wake: no reset phase to take the final bias current from"
  quit 1
end
let ifinal = -ifinal
if ifinal <= 0
  echo "wake: no current drawn in the reset phase before the first amplify"
  quit 1
end

* Leave out the CLK edges between PD falling and the first amplify
let keep = (time ge tpd) * (time le final_to)
let crossings = floor(mean((clk_rises + clk_falls) * (later lt tamp)) * (points - 1) + 0.5)
let edge = floor(mean((clk_rises + clk_falls) * (later lt tpd - 20n)) * (points - 1) + 0.5) + 1
while edge <= crossings
  let tedge = -1
  meas tran tedge when wake_clk=$&half cross=$&edge
  let keep = keep * ((time lt tedge - 2n) + (time gt tedge + 20n))
  let edge = edge + 1
end

* Find the first kept sample within 2 % after the last kept sample outside it
let deviation = abs(-wake_supply - ifinal) / ifinal
let outside = keep * (deviation gt 0.02)
let inside = keep * (deviation le 0.02)
let tlast = vecmax(time * outside)
let candidates = inside * (time gt tlast)
let tsettled = vecmin(time * candidates + 1e30 * (1 - candidates))
if tsettled > 1e29
  echo "wake: the bias current never stays within 2 % of its final value"
  quit 1
end
if vecmax(outside) < 1
  echo "wake: the bias current is within 2 % of its final value from PD falling"
  let tsettled = tpd
end

* Figures
let ifinal_ua = ifinal * 1e6
echo "wake: PD falls at $&tpd s, amplify starts at $&tamp s after $&wake_edges rising edges, reset current $&ifinal_ua uA"
let wake_err_lsb = (vsample - (0.3 + $wake_code / 256)) * 256
let wake_bias_ns = (tsettled - tpd) * 1e9
let wake_margin_ns = (tamp - tpd) * 1e9 - wake_bias_ns
let wake_pd_out_mv = (pd_out - pd_vcm) * 1000
echo "wake_err_lsb = $&wake_err_lsb"
echo "wake_bias_ns = $&wake_bias_ns"
echo "wake_margin_ns = $&wake_margin_ns"
echo "wake_pd_out_mv = $&wake_pd_out_mv"
.endc

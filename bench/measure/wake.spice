* Wake measurement

.control
* Check the inputs
if $?wake_code = 0
  echo "wake: wake_code is not set"
  quit 1
end
set inputs = "$?&wake_out$?&wake_vcm$?&wake_clk$?&wake_rst$?&wake_pd$?&wake_ph2$?&wake_supply"
if $inputs ne 1111111
  echo "wake: wake_out, wake_vcm, wake_clk, wake_rst, wake_pd, wake_ph2 and wake_supply must be vectors of the current plot"
  quit 1
end

* Mark the edges of CLK, RST_N, PD and PH2
* Each edge is flagged on the first sample after it. Edges are counted as the mean of a 0/1 vector times its
* length, rounded, because the product carries rounding error.
let half = vecmax(wake_clk) / 2
let points = length(time)
let later = time[1, points - 1]
let tstop = time[points - 1]
let clk_high = wake_clk gt half
let clk_rises = clk_high[1, points - 1] * (1 - clk_high[0, points - 2])
let clk_falls = clk_high[0, points - 2] * (1 - clk_high[1, points - 1])
let rst_high = wake_rst gt half
let rst_rises = rst_high[1, points - 1] * (1 - rst_high[0, points - 2])
let rst_edges = rst_rises + rst_high[0, points - 2] * (1 - rst_high[1, points - 1])
let pd_high = wake_pd gt half
let pd_rises = pd_high[1, points - 1] * (1 - pd_high[0, points - 2])
let pd_falls = pd_high[0, points - 2] * (1 - pd_high[1, points - 1])
let ph2_high = wake_ph2 gt half
let ph2_rises = ph2_high[1, points - 1] * (1 - ph2_high[0, points - 2])

* Count the PD pulses, one wake case each
* PD already high at the start is a case of its own, a sleep as long as the operating point, but at least one
* PD pulse must rise in amplify.
let rises = floor(mean(pd_rises) * (points - 1) + 0.5)
if rises < 1
  echo "wake: PD never rises"
  quit 1
end
let asleep = pd_high[0]
let cases = rises + asleep
if cases > 20
  echo "wake: $&cases PD pulses, more than the 20 that the measurement takes"
  quit 1
end
let case_err = vector(cases)
let case_bias = vector(cases)
let case_margin = vector(cases)
let case_pd_out = vector(cases)

* Judge each case in turn
* Every edge and sample is preset to an impossible value, because a failed meas keeps its old value.
let k = 1
while k <= cases

  * Time PD rising, in amplify, and then falling
  let rise = k - asleep
  let tpd_rise = time[0]
  if rise >= 1
    meas tran tpd_rise when wake_pd=$&half rise=$&rise
    let ph2_at_rise = -1
    meas tran ph2_at_rise find wake_ph2 at=$&tpd_rise
    if ph2_at_rise < half
      echo "wake: PD rises at $&tpd_rise s outside amplify, with PH2 low"
      quit 1
    end
  end
  let falls_after = floor(mean(pd_falls * (later gt tpd_rise)) * (points - 1) + 0.5)
  if falls_after < 1
    echo "wake: PD never falls after it rises at $&tpd_rise s"
    quit 1
  end
  let tpd = -1
  meas tran tpd when wake_pd=$&half fall=1 td=$&tpd_rise
  let tnext = tstop
  if k < cases
    let rise_next = rise + 1
    meas tran tnext when wake_pd=$&half rise=$&rise_next
  end

  * Find the first amplify after PD falls, from PH2 rising and the CLK fall before it
  let ph2_after = floor(mean(ph2_rises * (later gt tpd) * (later lt tnext)) * (points - 1) + 0.5)
  if ph2_after < 1
    echo "wake: PH2 never rises after PD falls at $&tpd s"
    quit 1
  end
  let tph2 = -1
  meas tran tph2 when wake_ph2=$&half rise=1 td=$&tpd

  * Take the later of PD falling and the last RST_N release before amplify
  let tlater = tpd
  let trst = -1
  let rst_before = floor(mean(rst_rises * (later lt tph2)) * (points - 1) + 0.5)
  if rst_before >= 1
    meas tran trst when wake_rst=$&half rise=$&rst_before
  end
  if trst > tlater
    let tlater = trst
  end
  let rst_at_ph2 = -1
  meas tran rst_at_ph2 find wake_rst at=$&tph2
  if rst_at_ph2 < half
    echo "wake: RST_N is low when PH2 rises at $&tph2 s"
    quit 1
  end

  let falls_before = floor(mean(clk_falls * (later le tph2)) * (points - 1) + 0.5)
  let tamp = -1
  if falls_before >= 1
    meas tran tamp when wake_clk=$&half fall=$&falls_before
  end
  if (tamp <= tlater) | (tph2 - tamp > 100n)
    echo "wake: PH2 rises after PD falls at no falling CLK edge"
    quit 1
  end
  let wake_edges = floor(mean(clk_rises * (later gt tlater) * (later lt tamp)) * (points - 1) + 0.5)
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
  let rises_after = floor(mean(clk_rises * (later gt tamp)) * (points - 1) + 0.5)
  if rises_after < 1
    echo "wake: the run ends inside the first amplify after PD falls"
    quit 1
  end
  let tend = -1
  meas tran tend when wake_clk=$&half rise=1 td=$&tamp
  if tend >= tnext
    echo "wake: PD rises again at $&tnext s, inside the first amplify after PD falls"
    quit 1
  end
  let tsample = tend - 3n
  let vsample = 1e30
  meas tran vsample find wake_out at=$&tsample

  * Sample OUT against VCM 10 ns before PD falls
  let tpd_sample = tpd - 10n
  if tpd_sample <= tpd_rise
    echo "wake: no OUT or VCM sample while PD is high"
    quit 1
  end
  let pd_out = 1e30
  meas tran pd_out find wake_out at=$&tpd_sample
  let pd_vcm = 1e30
  meas tran pd_vcm find wake_vcm at=$&tpd_sample

  * Take the final bias current from the reset phase before the first amplify
  * Samples from 2 ns before each CLK or RST_N edge to 20 ns after it are left out, because the logic draws its
  * edge currents from the same supply.
  let rises_before = floor(mean(clk_rises * (later lt tamp)) * (points - 1) + 0.5)
  let treset = -1
  meas tran treset when wake_clk=$&half rise=$&rises_before
  let final_from = treset + 20n
  let final_to = tamp - 2n
  let ifinal = 1e30
  if (treset > tlater) & (final_to > final_from)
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

  * Leave out the CLK and RST_N edges between PD falling and the first amplify
  let keep = (time ge tpd) * (time le final_to)
  let crossings = floor(mean((clk_rises + clk_falls) * (later lt tamp)) * (points - 1) + 0.5)
  let edge = floor(mean((clk_rises + clk_falls) * (later lt tpd - 20n)) * (points - 1) + 0.5) + 1
  while edge <= crossings
    let tedge = -1
    meas tran tedge when wake_clk=$&half cross=$&edge
    let keep = keep * ((time lt tedge - 2n) + (time gt tedge + 20n))
    let edge = edge + 1
  end
  let crossings = floor(mean(rst_edges * (later lt tamp)) * (points - 1) + 0.5)
  let edge = floor(mean(rst_edges * (later lt tpd - 20n)) * (points - 1) + 0.5) + 1
  while edge <= crossings
    let tedge = -1
    meas tran tedge when wake_rst=$&half cross=$&edge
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
    echo "wake: the bias current never stays within 2 % of its final value after PD falls at $&tpd s"
    quit 1
  end
  if vecmax(outside) < 1
    echo "wake: the bias current is within 2 % of its final value from PD falling at $&tpd s"
    let tsettled = tpd
  end

  * Figures of this case
  let err = (vsample - (0.3 + $wake_code / 256)) * 256
  let bias = (tsettled - tpd) * 1e9
  let margin = (tamp - tsettled) * 1e9
  let out_mv = (pd_out - pd_vcm) * 1000
  let index = k - 1
  let case_err[index] = err
  let case_bias[index] = bias
  let case_margin[index] = margin
  let case_pd_out[index] = out_mv
  let skew_ns = abs(trst - tpd) * 1e9
  if (trst > tpd_rise) & (trst >= tpd)
    echo "wake: case $&k, PD high from $&tpd_rise s to $&tpd s, RST_N rises $&skew_ns ns after PD falls"
  end
  if (trst > tpd_rise) & (trst < tpd)
    echo "wake: case $&k, PD high from $&tpd_rise s to $&tpd s, RST_N rises $&skew_ns ns before PD falls"
  end
  if trst <= tpd_rise
    echo "wake: case $&k, PD high from $&tpd_rise s to $&tpd s, RST_N high throughout"
  end
  let ifinal_ua = ifinal * 1e6
  echo "wake: case $&k, amplify starts at $&tamp s after $&wake_edges rising edges, reset current $&ifinal_ua uA"
  echo "wake: case $&k, error $&err LSB, bias $&bias ns, margin $&margin ns, OUT in power-down $&out_mv mV"
  let k = k + 1
end

* Figures: the worst case of each
let worst_err = 0
let worst_pd_out = 0
let k = 0
while k < cases
  if abs(case_err[k]) > abs(case_err[worst_err])
    let worst_err = k
  end
  if abs(case_pd_out[k]) > abs(case_pd_out[worst_pd_out])
    let worst_pd_out = k
  end
  let k = k + 1
end
let wake_err_lsb = case_err[worst_err]
let wake_bias_ns = vecmax(case_bias)
let wake_margin_ns = vecmin(case_margin)
let wake_pd_out_mv = case_pd_out[worst_pd_out]
echo "wake_err_lsb = $&wake_err_lsb"
echo "wake_bias_ns = $&wake_bias_ns"
echo "wake_margin_ns = $&wake_margin_ns"
echo "wake_pd_out_mv = $&wake_pd_out_mv"
.endc

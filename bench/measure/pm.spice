* Phase margin measurement

.control
* Combine the two injections into the return ratio, positive at low frequency for negative feedback
* Each state gets its own names, so that a missing probe can't reuse the last state's vectors.
foreach state reset low high
  let tv_{$state} = -v(x{$state}_v.outa) / v(x{$state}_v.out)
  let ti_{$state} = -i(v.x{$state}_i.vprobe) / (i(v.x{$state}_i.vprobe) + 1)
  let loop_{$state} = (tv_{$state} * ti_{$state} - 1) / (2 + tv_{$state} + ti_{$state})
end
set inputs = "$?&loop_reset$?&loop_low$?&loop_high"
if $inputs ne 111
  echo "pm: a loop lacks its Tian probes (reset, low, high: $inputs)"
  quit 1
end
foreach state reset low high
  let mag_{$state} = mag(loop_{$state})
  let phase_{$state} = 180 / pi * cph(loop_{$state})
  let dc_{$state} = db(mag_{$state}[0])
  let sign_{$state} = real(loop_{$state}[0])
end

* Refuse a loop that is positive feedback at low frequency
if (sign_reset < 0) | (sign_low < 0) | (sign_high < 0)
  echo "pm: a loop has positive feedback at the first frequency"
  quit 1
end

* Find the unity-gain frequency and the phase there
* Every result is preset to an impossible value, because a failed meas keeps its old value.
let fu_reset = -1
let ph_reset = 1e30
meas ac fu_reset when mag_reset=1 fall=1
if fu_reset > 0
  meas ac ph_reset find phase_reset at=fu_reset
end
let fu_low = -1
let ph_low = 1e30
meas ac fu_low when mag_low=1 fall=1
if fu_low > 0
  meas ac ph_low find phase_low at=fu_low
end
let fu_high = -1
let ph_high = 1e30
meas ac fu_high when mag_high=1 fall=1
if fu_high > 0
  meas ac ph_high find phase_high at=fu_high
end
if (fu_reset < 0) | (fu_low < 0) | (fu_high < 0)
  echo "pm: a loop gain never falls through 1"
  quit 1
end
if (ph_reset > 1e29) | (ph_low > 1e29) | (ph_high > 1e29)
  echo "pm: no phase at a unity-gain frequency"
  quit 1
end

* Figures
let pm_reset_deg = 180 + ph_reset
let pm_low_deg = 180 + ph_low
let pm_high_deg = 180 + ph_high
let pm_amplify_deg = pm_low_deg
if pm_high_deg < pm_low_deg
  let pm_amplify_deg = pm_high_deg
end
let fu_reset_mhz = fu_reset / 1e6
let fu_low_mhz = fu_low / 1e6
let fu_high_mhz = fu_high / 1e6
echo "loop gain at 1 kHz: reset $&dc_reset dB, amplify 0.30 V $&dc_low dB, amplify 1.30 V $&dc_high dB"
echo "unity gain: reset $&fu_reset_mhz MHz, amplify 0.30 V $&fu_low_mhz MHz, amplify 1.30 V $&fu_high_mhz MHz"
echo "pm_amplify_low_deg = $&pm_low_deg"
echo "pm_amplify_high_deg = $&pm_high_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_amplify_deg = $&pm_amplify_deg"
.endc

Jarcap power-down: block currents and OUT in sleep, bias restart on wake
.include spice/jarcap_dac.spice
.include bench/harness.spice

* Event times: amplify at code 255, sleep entered from amplify, wake in reset
.param t_amplify=10u t_sleep=11u t_wake=51u t_end=71u
.csparam t_amplify={t_amplify}
.csparam t_sleep={t_sleep}
.csparam t_wake={t_wake}
.csparam t_end={t_end}
.csparam pd_half={vdd/2}

* Bias, op-amp and network on separate supplies, controls on the bench supply
Vdd_bias vdd_bias 0 {vdd}
Vdd_amp vdd_amp 0 {vdd}
Vdd_net vdd_net 0 {vdd}
Vbuf vbuf 0 {vdd}
Xrefs vrefp vrefn vcm jarcap_refs
Xbias vdd_bias 0 ibias pd jarcap_bias
Vmeter ibias_amp ibias 0
Xamp vdd_amp 0 vcm s out ibias_amp pd jarcap_opamp
Xnet vdd_net 0 vrefp vrefn vcm s out ph1e ph1 ph2
+ selp selp selp selp selp selp selp selp
+ seln seln seln seln seln seln seln seln pd jarcap_dac_network
Cw_ibias ibias 0 10f
Cnext out 0 2p

* Control levels as the sequencer drives them: leave reset at code 255, then back to reset when PD rises
* PH2 and SELN fall 5 ns after PD, PH1E, PH1 and SELP rise 3 ns later, and reset is held through the wake.
Vpd pd_level 0 pwl(0 0 {t_sleep} 0 {t_sleep+1n} {vdd} {t_wake} {vdd} {t_wake+1n} 0)
Vph1e ph1e_level 0 pwl(0 {vdd} {t_amplify} {vdd} {t_amplify+1n} 0 {t_sleep+8n} 0 {t_sleep+9n} {vdd})
Vph1 ph1_level 0 pwl(0 {vdd} {t_amplify+3n} {vdd} {t_amplify+4n} 0 {t_sleep+8n} 0 {t_sleep+9n} {vdd})
Vph2 ph2_level 0 pwl(0 0 {t_amplify+6n} 0 {t_amplify+7n} {vdd} {t_sleep+5n} {vdd} {t_sleep+6n} 0)
Vselp selp_level 0 pwl(0 {vdd} {t_amplify+3n} {vdd} {t_amplify+4n} 0 {t_sleep+8n} 0 {t_sleep+9n} {vdd})
Vseln seln_level 0 pwl(0 0 {t_amplify+9n} 0 {t_amplify+10n} {vdd} {t_sleep+5n} {vdd} {t_sleep+6n} 0)
Xb_pd pd_level 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xb_ph1e ph1e_level 0 0 vbuf vbuf ph1e sky130_fd_sc_hd__buf_2
Xb_ph1 ph1_level 0 0 vbuf vbuf ph1 sky130_fd_sc_hd__buf_2
Xb_ph2 ph2_level 0 0 vbuf vbuf ph2 sky130_fd_sc_hd__buf_2
Xb_selp selp_level 0 0 vbuf vbuf selp sky130_fd_sc_hd__buf_2
Xb_seln seln_level 0 0 vbuf vbuf seln sky130_fd_sc_hd__buf_2
Cw_pd pd 0 15f
Cw_ph1e ph1e 0 15f
Cw_ph1 ph1 0 15f
Cw_ph2 ph2 0 15f

.control
save i(vdd_bias) i(vdd_amp) i(vdd_net) i(vmeter) v(out) v(vcm) v(pd)

* Run through amplify, sleep and wake
echo "power_down: amplify at code 255, 40 us of sleep, wake"
tran 20n $&t_end

* Average the supply currents over the last 5 us of sleep
* Integrate rather than average, because meas avg is off on a ramp
let from = t_wake - 5u
let to = t_wake
meas tran q_bias integ i(vdd_bias) from=$&from to=$&to
meas tran q_amp integ i(vdd_amp) from=$&from to=$&to
meas tran q_net integ i(vdd_net) from=$&from to=$&to
let pd_bias_ua = -q_bias / 5u * 1e6
let pd_opamp_ua = -q_amp / 5u * 1e6
let pd_network_ua = -q_net / 5u * 1e6
let pd_blocks_ua = pd_bias_ua + pd_opamp_ua + pd_network_ua
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_opamp_ua = $&pd_opamp_ua"
echo "pd_network_ua = $&pd_network_ua"
echo "pd_blocks_ua = $&pd_blocks_ua"

* Check OUT against VCM late in sleep, worst of the last 5 us
let out_vcm = abs(v(out) - v(vcm))
meas tran out_vcm_max max out_vcm from=$&from to=$&to
let out_vcm_mv = out_vcm_max * 1000
echo "out_vcm_mv = $&out_vcm_mv"

* Compare the bias current before sleep with the current after the wake
let from = t_amplify - 2u
let to = t_amplify
meas tran q_on integ i(vmeter) from=$&from to=$&to
let from = t_end - 2u
let to = t_end
meas tran q_wake integ i(vmeter) from=$&from to=$&to
let iref_on_ua = q_on / 2u * 1e6
let iref_wake_ua = q_wake / 2u * 1e6
echo "iref_on_ua = $&iref_on_ua"
echo "iref_wake_ua = $&iref_wake_ua"
if (iref_on_ua >= 2) & (iref_wake_ua >= 2)
  let iref_ratio_wake = iref_wake_ua / iref_on_ua
  echo "iref_ratio_wake = $&iref_ratio_wake"
else
  echo "power_down: the bias is off before sleep or after the wake, no ratio"
end

* Time the restart from PD falling until the bias current last crosses 98 % of its value after the wake
let level = 0.98 * q_wake / 2u
meas tran t_pd_fall when v(pd)=$&pd_half fall=1 from=$&t_wake
meas tran t_restart when i(vmeter)=$&level cross=last
let t_restart_us = (t_restart - t_pd_fall) * 1e6
echo "t_restart_us = $&t_restart_us"
.endc
.end

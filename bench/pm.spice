Jarcap phase margin: reset and amplify loops with a Tian probe at the op-amp output
.include spice/jarcap_dac.spice
.include bench/harness.spice

* One loop as wired in the core, broken between the op-amp and OUT
.subckt jarcap_pm_loop VDD ph1e=1 ph1=1 ph2=0 code=0 vset=0 vac=0 iac=0

* References through their 1 kOhm, as in the whole-DAC decks
Xrefs VREFP VREFN VCM jarcap_refs

* Op-amp, bias and network
Xamp VDD 0 VCM S OUTA IBIAS jarcap_opamp
Xbias VDD 0 IBIAS jarcap_bias
Xnet VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 jarcap_dac_network
Xheld VDD PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 jarcap_held ph1e={ph1e} ph1={ph1} ph2={ph2} code={code}
* estimated wire load, as in the core
Cw_ibias IBIAS 0 10f

* Tian probe: series voltage and shunt current injection
Vprobe OUTA OUT dc 0 ac {vac}
Iinj 0 OUT dc 0 ac {iac}

* Next stage
Cnext OUT 0 2p

* Hold the floating summing node in amplify so that OUT sits at VCM + vset
Vset OUT sset {vset}
Rset sset S 1G
.ends jarcap_pm_loop

Vdd vdd 0 {vdd}

* Reset, and amplify at OUT 0.30 V (code 0) and 1.30 V (code 255)
Xreset_v vdd jarcap_pm_loop ph1e=1 ph1=1 ph2=0 code=0 vset=0 vac=1
Xreset_i vdd jarcap_pm_loop ph1e=1 ph1=1 ph2=0 code=0 vset=0 iac=1
Xlow_v vdd jarcap_pm_loop ph1e=0 ph1=0 ph2=1 code=0 vset=0 vac=1
Xlow_i vdd jarcap_pm_loop ph1e=0 ph1=0 ph2=1 code=0 vset=0 iac=1
Xhigh_v vdd jarcap_pm_loop ph1e=0 ph1=0 ph2=1 code=255 vset=1.0 vac=1
Xhigh_i vdd jarcap_pm_loop ph1e=0 ph1=0 ph2=1 code=255 vset=1.0 iac=1

.control
* Print the held levels at the operating point
op
foreach loop xreset_v xlow_v xhigh_v
  let level = v({$loop}.out)
  echo "level $loop OUT $&level V"
  foreach node ph1e ph1 ph2 selp7 selp6 selp5 selp4 selp3 selp2 selp1 selp0 seln7 seln6 seln5 seln4 seln3 seln2 seln1 seln0
    let level = v({$loop}.$node)
    echo "level $loop $node $&level V"
  end
end

save v(xreset_v.outa) v(xreset_v.out) i(v.xreset_i.vprobe)
+ v(xlow_v.outa) v(xlow_v.out) i(v.xlow_i.vprobe)
+ v(xhigh_v.outa) v(xhigh_v.out) i(v.xhigh_i.vprobe)
ac dec 40 1k 1g

* Combine the two injections into the return ratio, positive at low frequency for negative feedback
foreach state reset low high
  let tv = -v(x{$state}_v.outa) / v(x{$state}_v.out)
  let ti = -i(v.x{$state}_i.vprobe) / (i(v.x{$state}_i.vprobe) + 1)
  let loop_{$state} = (tv * ti - 1) / (2 + tv + ti)
  let mag_{$state} = mag(loop_{$state})
  let phase_{$state} = 180 / pi * cph(loop_{$state})
  let dc_{$state} = db(mag_{$state}[0])
  let sign_{$state} = real(loop_{$state}[0])
end

* Unity-gain frequency and phase there
meas ac fu_reset when mag_reset=1 fall=1
meas ac ph_reset find phase_reset at=fu_reset
meas ac fu_low when mag_low=1 fall=1
meas ac ph_low find phase_low at=fu_low
meas ac fu_high when mag_high=1 fall=1
meas ac ph_high find phase_high at=fu_high

* Refuse a loop that is positive feedback at low frequency
if (sign_reset < 0) | (sign_low < 0) | (sign_high < 0)
  echo "pm: a loop has positive feedback at 1 kHz"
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
.end

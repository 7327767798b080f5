.include spice/jarcap_dac.spice
.include bench/harness.spice

* One loop as wired in the core, broken between the op-amp and OUT
.subckt jarcap_pm_loop VDD ph1e=1 ph1=1 ph2=0 code=0 vset=0 vac=0 iac=0

* References through their 1 kOhm, as in the whole-DAC decks
Xrefs VREFP VREFN VCM jarcap_refs

* Op-amp, bias and network
Xamp VDD 0 VCM S OUTA IBIAS PD jarcap_opamp
Xbias VDD 0 IBIAS PD jarcap_bias
Xnet VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_network
Xheld VDD PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_held ph1e={ph1e} ph1={ph1} ph2={ph2} code={code}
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
wrdata pm_probes.txt v(xreset_v.outa) v(xreset_v.out) i(v.xreset_i.vprobe)
+ v(xlow_v.outa) v(xlow_v.out) i(v.xlow_i.vprobe)
+ v(xhigh_v.outa) v(xhigh_v.out) i(v.xhigh_i.vprobe)
.endc
.include bench/measure/pm.spice

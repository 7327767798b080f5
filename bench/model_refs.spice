* Jarcap model parameters: the reference pins' DC levels
.include spice/jarcap_dac.spice
.include bench/harness.spice

* Switched network held in amplify at code 255, for the reference pins' DC levels
* The ramp bias returns its current into VREFN through the 1 kOhm source, which lifts the pin above 0.3 V.
* S is held near VCM through 1 GOhm and OUT at full scale, as the AC decks hold them.
Xrefs vrefp vrefn vcm jarcap_refs
Xnet vdd 0 vrefp vrefn vcm s_net out_net ph1e ph1 ph2
+ selp7 selp6 selp5 selp4 selp3 selp2 selp1 selp0
+ seln7 seln6 seln5 seln4 seln3 seln2 seln1 seln0 pd jarcap_dac_network
Xheld vdd ph1e ph1 ph2
+ selp7 selp6 selp5 selp4 selp3 selp2 selp1 selp0
+ seln7 seln6 seln5 seln4 seln3 seln2 seln1 seln0 pd_held jarcap_held ph1e=0 ph1=0 ph2=1 code=255
Vout_net out_net 0 1.296
Vs_net s_src 0 0.3
Rs_net s_src s_net 1G

Vdd vdd 0 {vdd}

.control
save v(vrefp) v(vrefn)
op
let param_vrefp = v(vrefp)
let param_vrefn = v(vrefn)
print param_vrefp param_vrefn
.endc

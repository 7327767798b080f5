Jarcap PSRR: DAC held in amplify at OUT 0.30, 0.80 and 1.296 V, AC on VDD
.include spice/jarcap_dac.spice
.include bench/harness.spice

* One DAC core held in amplify at one code
.subckt jarcap_psrr_dut VDD code=0 vset=0

* References through their 1 kOhm, as in the whole-DAC decks
Xrefs VREFP VREFN VCM jarcap_refs

* Core, held levels on the same VDD, next stage
Xcore VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_core
Xheld VDD PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_held ph1e=0 ph1=0 ph2=1 code={code}
Cnext OUT 0 2p

* Hold the floating summing node so that OUT sits at VCM + vset
Vset OUT sset {vset}
Rset sset S 1G
.ends jarcap_psrr_dut

Vdd vdd 0 dc {vdd} ac 1
Xcode0 vdd jarcap_psrr_dut code=0 vset=0
Xcode128 vdd jarcap_psrr_dut code=128 vset=0.5
Xcode255 vdd jarcap_psrr_dut code=255 vset=0.99609375

* Give the first Newton pass of the operating point its default 100 iterations, not the 1000 of the sign-off
* options, because it never converges in the held cores and gmin stepping then does.
.option itl1=100

.control
* Print the held levels at the operating point
op
foreach dut xcode0 xcode128 xcode255
  let level = v({$dut}.out)
  echo "level $dut OUT $&level V"
  foreach node ph1e ph1 ph2 selp7 selp6 selp5 selp4 selp3 selp2 selp1 selp0 seln7 seln6 seln5 seln4 seln3 seln2 seln1 seln0
    let level = v({$dut}.$node)
    echo "level $dut $node $&level V"
  end
end

* Supply gain to OUT at each level
save v(xcode0.out) v(xcode128.out) v(xcode255.out)
ac dec 10 1k 10meg
wrdata psrr_out.txt v(xcode0.out) v(xcode128.out) v(xcode255.out)
.endc
.include bench/measure/psrr.spice
.end

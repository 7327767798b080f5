Jarcap noise estimate: DAC held in amplify at code 128 and in reset, .noise at OUT and S
.include spice/jarcap_dac.spice
.include bench/harness.spice

* Keep the sparse solver, because KLU breaks .noise
.option sparse

* One DAC core with held phases and VCM brought out, so that VCM can drive the noise and gain runs
.subckt jarcap_noise_dut VDD VCM_SRC ph1e=0 ph1=0 ph2=1 code=0 vset=0

* References through their 1 kOhm
Vrefp_src refp_src 0 1.3
Vrefn_src refn_src 0 0.3
Rrefp refp_src VREFP 1k
Rrefn refn_src VREFN 1k
Rvcm VCM_SRC VCM 1k

* Core, held levels on the same VDD, next stage
Xcore VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_core
Xheld VDD PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_held ph1e={ph1e} ph1={ph1} ph2={ph2} code={code}
Cnext OUT 0 2p

* Hold the floating summing node so that OUT sits at VCM + vset
* Rset is kept silent, because the real summing node has no DC path and 1 GOhm would add about 8 uVrms at OUT.
Vset OUT sset {vset}
Rset sset S 1G noisy=0
.ends jarcap_noise_dut

Vdd vdd 0 {vdd}
Vvcm_amplify vcm_amplify 0 dc 0.3 ac 1
Vvcm_reset vcm_reset 0 dc 0.3 ac 1
Xamplify vdd vcm_amplify jarcap_noise_dut ph1e=0 ph1=0 ph2=1 code=128 vset=0.5
Xreset vdd vcm_reset jarcap_noise_dut ph1e=1 ph1=1 ph2=0 code=0 vset=0

.control
* Print the held levels at the operating point
op
foreach dut xamplify xreset
  let level = v({$dut}.out)
  echo "level $dut OUT $&level V"
  let level = v({$dut}.s)
  echo "level $dut S $&level V"
end

* Noise gain C_S/C_F in amplify, from VCM to OUT at 1 kHz, where the input filter passes VCM whole
ac lin 1 1k 1k
let noise_gain = mag(v(xamplify.out))
set noise_gain = "$&noise_gain"
echo "noise_gain = $noise_gain"

* Op-amp noise at OUT in amplify, and the share above 100 MHz
noise v(xamplify.out) vvcm_amplify dec 20 1k 100meg
let amplify_uvrms = onoise_total * 1e6
set amplify_uvrms = "$&amplify_uvrms"
noise v(xamplify.out) vvcm_amplify dec 20 100meg 1g
let above_uvrms = onoise_total * 1e6
echo "out_above_100meg_uvrms = $&above_uvrms"

* Noise on S in reset, which PH1E samples onto the summing node
noise v(xreset.s) vvcm_reset dec 20 1k 1g
let reset_s_uvrms = onoise_total * 1e6
set reset_s_uvrms = "$&reset_s_uvrms"

* Figures at OUT: the held reset sample comes out multiplied by the noise gain, uncorrelated with amplify
let lsb_uv = 1e6 / 256
let amplify_uvrms = $amplify_uvrms
let reset_s_uvrms = $reset_s_uvrms
let sampled_uvrms = $noise_gain * reset_s_uvrms
let total_uvrms = sqrt(amplify_uvrms^2 + sampled_uvrms^2)
let total_lsb = total_uvrms / lsb_uv
echo "out_amplify_uvrms = $&amplify_uvrms"
echo "reset_s_uvrms = $&reset_s_uvrms"
echo "out_sampled_uvrms = $&sampled_uvrms"
echo "out_total_uvrms = $&total_uvrms"
echo "out_total_lsb = $&total_lsb"
.endc
.end

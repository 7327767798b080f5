Jarcap bias start-up

* Supply, its start level and ramp time set per run
.param vstart={vdd} tramp=1u icvn=0.62 icvp={vdd-1.05}
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})

* Bias with its op-amp load
Xbias vdd 0 ibias jarcap_bias
Vmeter ibias_amp ibias 0
Xamp vdd 0 cm cm out ibias_amp jarcap_opamp
Vcm cm 0 0.3
Cload out 0 2p

* On-state start for the forced-on run
* The .ic values are parameters because .ic holds in every run of the deck, and the ramp runs must set them to 0 V.
.ic v(xbias.vn)={icvn} v(xbias.vp)={icvp}

.control
save i(vmeter) v(xbias.vn)

* Forced-on run
echo "startup: forced-on run"
tran 20n 20u
meas tran ion avg i(vmeter) from=18u to=20u
let i_on_ua = ion * 1e6
echo "i_on_ua = $&i_on_ua"
set ion_ua = $&i_on_ua
set ion = $&ion

* 1 us ramp from 0 V
echo "startup: 1 us ramp"
alterparam vstart=0
alterparam icvn=0
alterparam icvp=0
reset
tran 20n 21u
meas tran i1us avg i(vmeter) from=19u to=21u
let i_1us_ua = i1us * 1e6
echo "i_1us_ua = $&i_1us_ua"
set i1us_ua = $&i_1us_ua
set i1us = $&i1us

* 1 ms ramp from 0 V
echo "startup: 1 ms ramp"
alterparam tramp=1m
reset
tran 1u 1.1m
meas tran i1ms avg i(vmeter) from=1.08m to=1.1m
let i_1ms_ua = i1ms * 1e6
echo "i_1ms_ua = $&i_1ms_ua"
set i1ms_ua = $&i_1ms_ua
set i1ms = $&i1ms

* Ratios, only where both currents are real
if $ion_ua >= 2 and $i1us_ua >= 2
  let ratio_1us = $i1us / $ion
  echo "iref_ratio_1us = $&ratio_1us"
else
  echo "startup: 1 us ramp left the bias off, no ratio"
end
if $ion_ua >= 2 and $i1ms_ua >= 2
  let ratio_1ms = $i1ms / $ion
  echo "iref_ratio_1ms = $&ratio_1ms"
else
  echo "startup: 1 ms ramp left the bias off, no ratio"
end
.endc
.end

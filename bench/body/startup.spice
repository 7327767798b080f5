* Supply, its start level and ramp time set per run
.param vstart={vdd} tramp=1u icvn=0.62 icvp={vdd-1.05}
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})

* Bias with its op-amp load
Xb_pd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xbias vdd 0 ibias pd jarcap_bias
Vmeter ibias_amp ibias 0
Xamp vdd 0 cm cm out ibias_amp pd jarcap_opamp
Vcm cm 0 0.3
Cload out 0 2p

* On-state start for the forced-on run
* The .ic values are parameters because .ic holds in every run of the deck, and the ramp runs must set them to 0 V.
.ic v(xbias.vn)={icvn} v(xbias.vp)={icvp}

.control
save i(vmeter) v(xbias.vn) v(xbias.su)

* Forced-on run
echo "startup: forced-on run"
tran 20n 20u
let startup_from = 18u
let startup_to = 20u
set startup_on = $curplot

* 1 us ramp from 0 V
echo "startup: 1 us ramp"
alterparam vstart=0
alterparam icvn=0
alterparam icvp=0
reset
tran 20n 21u
let startup_from = 19u
let startup_to = 21u
set startup_1us = $curplot

* 1 ms ramp from 0 V
echo "startup: 1 ms ramp"
alterparam tramp=1m
reset
tran 1u 1.1m
let startup_from = 1.08m
let startup_to = 1.1m
set startup_1ms = $curplot
.endc
.include bench/measure/startup.spice

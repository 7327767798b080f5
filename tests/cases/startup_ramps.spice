Start-up measurement on meter currents of known average
.param run=0 on=10u after_1us=9.9u after_1ms=10.2u
.param su_on=20m su_1us=30m su_1ms=40m

* Meter current rising from 0 through the run's level at the middle of its averaging window
.param level={run == 0 ? on : run == 1 ? after_1us : after_1ms}
.param middle={run == 0 ? 19u : run == 1 ? 20u : 1.09m}
Isource 0 ibias_amp pwl(0 0 {middle} {level} {2*middle} {2*level})
Vmeter ibias_amp ibias 0
Rsink ibias 0 10k

* Start-up node inside the bias, rising through the run's level at the same middle
.param su_level={run == 0 ? su_on : run == 1 ? su_1us : su_1ms}
.subckt startup_node gnd
Vsu su gnd pwl(0 0 {middle} {su_level} {2*middle} {2*su_level})
.ends startup_node
Xbias 0 startup_node

.control
save i(vmeter) v(xbias.su)

* Forced-on run
tran 20n 20u
let startup_from = 18u
let startup_to = 20u
set startup_on = $curplot

* 1 us ramp
alterparam run=1
reset
tran 20n 21u
let startup_from = 19u
let startup_to = 21u
set startup_1us = $curplot

* 1 ms ramp
alterparam run=2
reset
tran 1u 1.1m
let startup_from = 1.08m
let startup_to = 1.1m
set startup_1ms = $curplot
.endc
.include bench/measure/startup.spice
.end

Phase margin measurement on two-pole loops of known gain and phase
.param k_reset=1000 f2_reset=20meg k_low=1000 f2_low=10meg k_high=1000 f2_high=40meg

* Two-pole loop broken between OUTA and OUT, with equal drive and load resistance
* The amplifier gain is twice k, because the 1 kOhm drive and load halve it.
.subckt two_pole_loop k=1000 f1=10k f2=10meg vac=0 iac=0
Eamp n1 0 OUT 0 {-2*k}
R1 n1 n2 1k
C1 n2 0 {1/(6.283185307179586*f1*1k)}
Ebuf n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(6.283185307179586*f2*1k)}
Edrive n5 0 n4 0 1
Rdrive n5 OUTA 1k
Vprobe OUTA OUT dc 0 ac {vac}
Iinj 0 OUT dc 0 ac {iac}
Rload OUT 0 1k
.ends two_pole_loop

Xreset_v two_pole_loop k={k_reset} f2={f2_reset} vac=1
Xreset_i two_pole_loop k={k_reset} f2={f2_reset} iac=1
Xlow_v two_pole_loop k={k_low} f2={f2_low} vac=1
Xlow_i two_pole_loop k={k_low} f2={f2_low} iac=1
Xhigh_v two_pole_loop k={k_high} f2={f2_high} vac=1
Xhigh_i two_pole_loop k={k_high} f2={f2_high} iac=1

.control
ac dec 40 1k 1g
.endc
.include bench/measure/pm.spice
.end

Wake measurement on synthetic waveforms of known timing
.param lsb={1/256} e0=0.6 e1=0.3 e2=-0.7 wake1=7.5u wake2=8.5u ph2_wake1=wake1 ph2_wake2=wake2
.param ifinal=50u tau=100n spike=200u extra=0 textra=6.9u
.param vcm=0.3002 pd_hold=0.3015
.param l0={0.3 + 255*lsb + e0*lsb} l1={0.3 + 255*lsb + e1*lsb} l2={0.3 + 255*lsb + e2*lsb}

* CLK at the DAC pin, falling through 0.9 V at 0.5005 us and rising at 1.0005 us, every 1 us
Vclk clk 0 pulse(1.8 0 0.5u 1n 1n 499n 1u)

* PD high from 1.7505 us, in the second amplify, to 3.8505 us, 150 ns before a rising edge
Vpd pd 0 pwl(0 0 1.75u 0 1.751u 1.8 3.85u 1.8 3.851u 0)

* PH2 10 ns after the CLK falls of the two amplifies before PD and of two after the wake count
Vph2 ph2 0 pwl(0 0 0.51u 0 0.511u 1.8 1.0u 1.8 1.001u 0 1.51u 0 1.511u 1.8 1.755u 1.8 1.756u 0
+ {ph2_wake1+10n} 0 {ph2_wake1+11n} 1.8 {ph2_wake1+500n} 1.8 {ph2_wake1+501n} 0
+ {ph2_wake2+10n} 0 {ph2_wake2+11n} 1.8 {ph2_wake2+500n} 1.8 {ph2_wake2+501n} 0)

* OUT at the code plus e0, e1 and e2 LSB 3 ns before each amplify ends, sloping 0.1 LSB/ns around it
* In power-down OUT sits 50 mV above VCM, then at pd_hold from 3.75 us until PD has fallen.
Vout out 0 pwl(0 0.3 0.55u 0.3 0.6u {l0-3*lsb} 0.9675u {l0-3*lsb} 1.0275u {l0+3*lsb} 1.03u 0.3
+ 1.55u 0.3 1.6u 1.0 1.75u 1.0 1.8u 0.35 3.7u 0.35 3.75u {pd_hold} 3.9u {pd_hold} 3.95u 0.3
+ {wake1+50n} 0.3 {wake1+100n} {l1-3*lsb} {wake1+467.5n} {l1-3*lsb} {wake1+527.5n} {l1+3*lsb} {wake1+530n} 0.3
+ {wake2+50n} 0.3 {wake2+100n} {l2-3*lsb} {wake2+467.5n} {l2-3*lsb} {wake2+527.5n} {l2+3*lsb} {wake2+530n} 0.3)
Vvcm vcm 0 {vcm}

* Supply: 150 uA before PD, 0.2 uA in PD, then a bias settling to ifinal with tau from PD falling
* A 6 ns spike follows every CLK edge, amplify after the wake count draws 100 uA more, and extra adds a
* step at textra.
Vdd vdd 0 1.8
Bbias vdd 0 I = time < 1.7505u ? 150u : time < 3.8505u ? 0.2u : ifinal - (ifinal - 0.2u) * exp(-(time - 3.8505u) / tau)
Bamp vdd 0 I = time > ph2_wake1 ? 100u : 0
Bextra vdd 0 I = time > textra ? extra : 0
Ispike vdd 0 pulse(0 {spike} 0.5u 1n 1n 5n 500n)

.control
tran 1n 9.1u
let wake_out = v(out)
let wake_vcm = v(vcm)
let wake_clk = v(clk)
let wake_pd = v(pd)
let wake_ph2 = v(ph2)
let wake_supply = i(vdd)
set wake_code = 255
.endc
.include bench/measure/wake.spice
.end

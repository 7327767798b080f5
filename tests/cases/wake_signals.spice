Wake measurement on synthetic waveforms of known timing, two power-down cases
.param lsb={1/256} e0=0.6 e1=0.3 e2=-0.7 e3=-0.2 wake1=7.5u wake2=8.5u wake3=15.5u
.param ph2_wake1=wake1 ph2_wake2=wake2 ph2_wake3=wake3 pd2_rise=9.7505u rst2=11.75u
.param ifinal=50u tau=100n tau2=200n spike=200u extra=0 textra=6.9u extra2=0 textra2=14.5u
.param vcm=0.3002 pd_hold=0.3015 pd_hold2=0.2995
.param l0={0.3 + 255*lsb + e0*lsb} l1={0.3 + 255*lsb + e1*lsb} l2={0.3 + 255*lsb + e2*lsb}
.param l3={0.3 + 255*lsb + e3*lsb}

* CLK at the DAC pin, falling through 0.9 V at 0.5005 us and rising at 1.0005 us, every 1 us
Vclk clk 0 pulse(1.8 0 0.5u 1n 1n 499n 1u)

* PD high from 1.7505 us, in the second amplify, to 3.8505 us, 150 ns before a rising edge
* Then high again from pd2_rise, in the amplify from 9.5 us, to 10.8505 us
Vpd pd 0 pwl(0 0 1.75u 0 1.751u 1.8 3.85u 1.8 3.851u 0
+ {pd2_rise-0.5n} 0 {pd2_rise+0.5n} 1.8 10.85u 1.8 10.851u 0)

* RST_N released at 0.2 us, held high through the first case, and low with PD in the second until rst2
Vrst rst 0 pwl(0 0 0.2u 0 0.201u 1.8 {pd2_rise-0.5n} 1.8 {pd2_rise+0.5n} 0 {rst2} 0 {rst2+1n} 1.8)

* PH2 10 ns after the CLK falls of the two amplifies before PD, two after the first wake count, the one that
* PD interrupts, and the first after the second wake count
Vph2 ph2 0 pwl(0 0 0.51u 0 0.511u 1.8 1.0u 1.8 1.001u 0 1.51u 0 1.511u 1.8 1.755u 1.8 1.756u 0
+ {ph2_wake1+10n} 0 {ph2_wake1+11n} 1.8 {ph2_wake1+500n} 1.8 {ph2_wake1+501n} 0
+ {ph2_wake2+10n} 0 {ph2_wake2+11n} 1.8 {ph2_wake2+500n} 1.8 {ph2_wake2+501n} 0
+ 9.51u 0 9.511u 1.8 9.755u 1.8 9.756u 0
+ {ph2_wake3+10n} 0 {ph2_wake3+11n} 1.8 {ph2_wake3+500n} 1.8 {ph2_wake3+501n} 0)

* OUT at the code plus e0 to e3 LSB 3 ns before each amplify ends, sloping 0.1 LSB/ns around it
* In power-down OUT sits 50 mV above VCM, then at pd_hold or pd_hold2 from 100 ns before PD falls.
Vout out 0 pwl(0 0.3 0.55u 0.3 0.6u {l0-3*lsb} 0.9675u {l0-3*lsb} 1.0275u {l0+3*lsb} 1.03u 0.3
+ 1.55u 0.3 1.6u 1.0 1.75u 1.0 1.8u 0.35 3.7u 0.35 3.75u {pd_hold} 3.9u {pd_hold} 3.95u 0.3
+ {wake1+50n} 0.3 {wake1+100n} {l1-3*lsb} {wake1+467.5n} {l1-3*lsb} {wake1+527.5n} {l1+3*lsb} {wake1+530n} 0.3
+ {wake2+50n} 0.3 {wake2+100n} {l2-3*lsb} {wake2+467.5n} {l2-3*lsb} {wake2+527.5n} {l2+3*lsb} {wake2+530n} 0.3
+ 9.55u 0.3 9.6u 1.0 9.75u 1.0 9.8u 0.35 10.7u 0.35 10.75u {pd_hold2} 10.9u {pd_hold2} 10.95u 0.3
+ {wake3+50n} 0.3 {wake3+100n} {l3-3*lsb} {wake3+467.5n} {l3-3*lsb} {wake3+527.5n} {l3+3*lsb} {wake3+530n} 0.3)
Vvcm vcm 0 {vcm}

* Supply: 150 uA before PD, 0.2 uA in PD, then a bias settling to ifinal with tau or tau2 from PD falling
* A 6 ns spike follows every CLK edge and the second RST_N release, amplify after the first wake count draws
* 100 uA more until the second PD, and extra and extra2 add a step at textra and textra2.
Vdd vdd 0 1.8
Bbias vdd 0 I = time < 1.7505u ? 150u : time < 3.8505u ? 0.2u : time < 9.7505u ?
+ ifinal - (ifinal - 0.2u) * exp(-(time - 3.8505u) / tau) : time < 10.8505u ? 0.2u :
+ ifinal - (ifinal - 0.2u) * exp(-(time - 10.8505u) / tau2)
Bamp vdd 0 I = time > ph2_wake1 && time < 9.7505u ? 100u : 0
Bextra vdd 0 I = time > textra && time < 9.7505u ? extra : time > textra2 ? extra2 : 0
Ispike vdd 0 pulse(0 {spike} 0.5u 1n 1n 5n 500n)
Ispike_rst vdd 0 pulse(0 {spike} {rst2} 1n 1n 5n 20u)

.control
tran 1n 16.1u
let wake_out = v(out)
let wake_vcm = v(vcm)
let wake_clk = v(clk)
let wake_rst = v(rst)
let wake_pd = v(pd)
let wake_ph2 = v(ph2)
let wake_supply = i(vdd)
set wake_code = 255
.endc
.include bench/measure/wake.spice
.end

Settling measurement on an RC step of known time constant
.param tau=50n delay=20n vstart=0.3 vend=1.3 early=1 ph2=1.8 ph2_end=2u

* CLK at the DAC pin: two 5 ns pulses from 10 ns, high from 50 ns, falling through 0.9 V at 100.5 ns
* With early=0 CLK stays low until 50 ns.
Vclk clk 0 pwl(0 0 10n 0 10.1n {1.8*early} 15n {1.8*early} 15.1n 0 20n 0 20.1n {1.8*early} 25n {1.8*early}
+ 25.1n 0 50n 0 51n 1.8 100n 1.8 101n 0)

* PH2 rising through 0.9 V at 107.5 ns and held until ph2_end
Vph2 ph2 0 pwl(0 0 107n 0 108n {ph2} {ph2_end} {ph2} {ph2_end+1n} 0)

* Step through R and C, starting delay after the CLK midpoint
Vstep step 0 pwl(0 {vstart} {100.5n+delay} {vstart} {100.51n+delay} {vend})
Rout step out 1k
Cout out 0 {tau/1k}

* Summing node dips to 20 mV after the early pulses, before CLK falls, and to 131 mV after it
Vs s 0 pwl(0 0.3 30n 0.3 31n 0.02 32n 0.3 199n 0.3 200n 0.131 201n 0.3)

.control
tran 0.1n 1.5u
let settle_out = v(out)
let settle_clk = v(clk)
let settle_s = v(s)
let settle_ph2 = v(ph2)
set settle_final = 1.499u
.endc
.include bench/measure/settle.spice
.end

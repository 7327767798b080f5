Power-down current measurement on a load of known mean current
.param base=0.2u peak=50u first=20u late=20u clk_stop=10u pd_drop=10u ph2_pulse=10u

* 0.2 uA always, a 3 ns-equivalent pulse at every CLK edge, a large current before 1.95 us and after 4.05 us
Vdd vdd 0 1.8
Ibase vdd 0 {base}
Iedge vdd 0 pulse(0 {peak} 100n 1n 1n 2n 500n)
Ifirst vdd 0 pwl(0 {first} 1.95u {first} 1.951u 0)
Ilate vdd 0 pwl(0 0 4.05u 0 4.051u {late})

* CLK edges at the current pulses until clk_stop, PD high until pd_drop, PH2 low but for a pulse at ph2_pulse
Vclk clk_run 0 pulse(0 1.8 100n 1n 1n 499n 1u)
Bclk clk 0 V = time < clk_stop ? v(clk_run) : 0
Vpd pd 0 pwl(0 1.8 {pd_drop} 1.8 {pd_drop+1n} 0 {pd_drop+20n} 0 {pd_drop+21n} 1.8)
Vph2 ph2 0 pwl(0 0 {ph2_pulse} 0 {ph2_pulse+1n} 1.8 {ph2_pulse+20n} 1.8 {ph2_pulse+21n} 0)

.control
tran 5n 4.5u
let pd_supply = i(vdd)
let pd_clk = v(clk)
let pd_pd = v(pd)
let pd_ph2 = v(ph2)
.endc
.include bench/measure/pd_current.spice
.end

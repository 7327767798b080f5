Power-down current measurement on a load of known mean current
.param base=0.2u peak=50u first=20u late=20u

* 0.2 uA always, a 3 ns-equivalent pulse at every CLK edge, a large current before 1.95 us and after 4.05 us
Vdd vdd 0 1.8
Ibase vdd 0 {base}
Iedge vdd 0 pulse(0 {peak} 100n 1n 1n 2n 500n)
Ifirst vdd 0 pwl(0 {first} 1.95u {first} 1.951u 0)
Ilate vdd 0 pwl(0 0 4.05u 0 4.051u {late})

.control
tran 5n 4.5u
let pd_supply = i(vdd)
.endc
.include bench/measure/pd_current.spice
.end

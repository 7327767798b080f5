Supply measurement on a load of known mean current
.param base=100u peak=400u first=2m

* 100 uA always, 400 uA more for 250 ns of every 1 us period, and a large current in the first period only
Vdd vdd 0 1.8
Ibase vdd 0 {base}
Ipulse vdd 0 pulse(0 {peak} 1.3u 1n 1n 249n 1u)
Ifirst vdd 0 pwl(0 {first} 900n {first} 901n 0)

.control
tran 5n 6u
let supply_current = i(vdd)
.endc
.include bench/measure/supply.spice
.end

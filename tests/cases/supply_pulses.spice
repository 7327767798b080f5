Supply measurement on a load of known mean current
.param base=100u peak=400u first=2m early=1 ph2_third=1.8

* 100 uA always, 400 uA more for 250 ns of every 1 us period, and a large current until 900 ns only
Vdd vdd 0 1.8
Ibase vdd 0 {base}
Ipulse vdd 0 pulse(0 {peak} 1.3u 1n 1n 249n 1u)
Ifirst vdd 0 pwl(0 {first} 900n {first} 901n 0)

* CLK as the bench start gives it: three 10 ns pulses from 170 ns, high from 250 ns, then 1 MHz from the
* fall at 500 ns. With early=0 CLK stays low until 250 ns.
Vclk clk clk_early pulse(1.8 0 500n 1n 1n 499n 1u)
Vclk_early clk_early 0 pwl(0 -1.8 170n -1.8 171n {-1.8+1.8*early} 180n {-1.8+1.8*early} 181n -1.8
+ 190n -1.8 191n {-1.8+1.8*early} 200n {-1.8+1.8*early} 201n -1.8 210n -1.8 211n {-1.8+1.8*early}
+ 220n {-1.8+1.8*early} 221n -1.8 250n -1.8 251n 0)
Rclk clk 0 1k

* PH2 from 507.5 ns to 1001.5 ns of every period, and ph2_third high in the third period after the first
Vph2 ph2 ph2_gap pulse(0 1.8 507n 1n 1n 493n 1u)
Vph2_gap ph2_gap 0 pwl(0 0 3.5u 0 3.501u {ph2_third-1.8} 4.1u {ph2_third-1.8} 4.101u 0)
Rph2 ph2 0 1k

.control
tran 5n 5.1u
let supply_current = i(vdd)
let supply_clk = v(clk)
let supply_ph2 = v(ph2)
set supply_periods = 4
.endc
.include bench/measure/supply.spice
.end

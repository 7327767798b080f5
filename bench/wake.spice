Jarcap wake: PD and RST_N released 2 ns apart and together, code 255

* Hold PD high and RST_N low from power-up, then raise both together in the middle of an amplify phase
* The later release sits 50 ns before a rising CLK edge each time, so the wake count is as short as it can be.
* The first case is the failing case of DR25 (PD released 2 ns before RST_N), and the operating point stands
* for a long sleep. The second releases PD and RST_N together after 1.2 us.
Vpd pd_in 0 pwl(0 {vdd} 948n {vdd} 949n 0 5750n 0 5751n {vdd} 6950n {vdd} 6951n 0)

.include bench/wake_run.spice
.end

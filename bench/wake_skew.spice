Jarcap wake skew: RST_N released 500 and 250 ns after PD, code 255

* Hold PD high and RST_N low from power-up, then raise both together in the middle of an amplify phase
* RST_N is the later release, 50 ns before a rising CLK edge each time, so the wake count is as short as it
* can be. PD falls half a CLK period before it in the first case, in the CLK high phase, and a quarter period
* before it in the second.
Vpd pd_in 0 pwl(0 {vdd} 450n {vdd} 451n 0 5750n 0 5751n {vdd} 6700n {vdd} 6701n 0)

.include bench/wake_run.spice
.end

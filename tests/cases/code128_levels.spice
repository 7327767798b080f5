Code-128 measurement on an OUT of known levels
.param vcm=0.3 vos=0 err=0

* Reset until CLK falls at 500 ns, amplify until it rises at 1 us; other levels outside the settled ends
Vvcm vcm 0 {vcm}
Vout out 0 pwl(0 0.5 450n 0.5 451n {vcm + vos*1m} 501n {vcm + vos*1m} 502n 1.1 950n 1.1 951n {0.8 + err*1m}
+ 1001n {0.8 + err*1m} 1002n 0.4)
Rout out 0 1k
Rvcm vcm 0 1k

.control
tran 1n 1.1u
let code128_out = v(out)
let code128_vcm = v(vcm)
.endc
.include bench/measure/code128.spice
.end

* Code-128 measurement

.control
* Check the inputs
set inputs = "$?&code128_out$?&code128_vcm"
if $inputs ne 11
  echo "code128: code128_out and code128_vcm must be vectors of the current plot"
  quit 1
end

* Sample the offset late in reset and OUT 3 ns before CLK rises
* Every result is preset to an impossible value, because a failed meas keeps its old value.
let vout_reset = 1e30
let vcm_reset = 1e30
let vout_amplify = 1e30
meas tran vout_reset find code128_out at=495n
meas tran vcm_reset find code128_vcm at=495n
meas tran vout_amplify find code128_out at=997n
if (vout_reset > 1e29) | (vcm_reset > 1e29) | (vout_amplify > 1e29)
  echo "code128: the run does not reach the end of amplify"
  quit 1
end

* Figures
let vos_mv = (vout_reset - vcm_reset) * 1000
let err_mv = (vout_amplify - 0.8) * 1000
echo "vos_mv = $&vos_mv"
echo "err_mv = $&err_mv"
.endc

* Function measurement at codes 0 1 64 127 128 192 254 255

.control
* Sample OUT 3 ns before each rising clock edge
* The sample is preset to an impossible value each time, because a failed meas keeps its old value.
compose codes values 0 1 64 127 128 192 254 255
let lsb = 1/256
let vout = codes * 0
let k = 0
while k < 8
  let tsample = 997e-9 + k * 1e-6
  let vsample = 1e30
  meas tran vsample find v(out) at=$&tsample
  if vsample > 1e29
    echo "function: no OUT sample at $&tsample s"
    quit 1
  end
  let vout[k] = vsample
  let k = k + 1
end
let err = vout - (0.3 + codes * lsb)
let k = 0
while k < 8
  let code = codes[k]
  let vo = vout[k]
  let em = err[k] * 1000
  echo "code $&code: out $&vo V, error $&em mV"
  let k = k + 1
end

* Figures
let err_max_lsb = vecmax(abs(err)) / lsb
let err_255_mv = err[7] * 1000
let dnl_mid_lsb = (vout[4] - vout[3]) / lsb - 1
echo "err_max_lsb = $&err_max_lsb"
echo "err_255_mv = $&err_255_mv"
echo "dnl_mid_lsb = $&dnl_mid_lsb"
.endc

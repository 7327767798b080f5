* Function measurement at codes 0 1 15 51 85 127 128 255

.control
* Check the inputs
set inputs = "$?&function_out$?&function_clk$?&function_ph2"
if $inputs ne 111
  echo "function: function_out, function_clk and function_ph2 must be vectors of the current plot"
  quit 1
end
compose codes values 0 1 15 51 85 127 128 255
let lsb = 1/256
let half = vecmax(function_clk) / 2
let vout = codes * 0

* Find the first amplify from PH2 rising and the CLK fall just before it
* Early short CLK pulses that start no amplify fall before that one and are passed over.
* Every edge and sample is preset to an impossible value, because a failed meas keeps its old value.
let tph2 = -1
meas tran tph2 when function_ph2=$&half rise=1
if tph2 < 0
  echo "function: PH2 never rises"
  quit 1
end
let tfall = -1
meas tran tfall when function_clk=$&half fall=last from=0 to=$&tph2
if (tfall < 0) | (tph2 - tfall > 100n)
  echo "function: PH2 rises at $&tph2 s at no falling CLK edge"
  quit 1
end

* Walk one clock per code from there
* Each window runs from its CLK fall to the next CLK rise and must hold its own PH2 pulse.
* OUT is sampled 3 ns before that rise, with PH2 still high.
let k = 0
while k < 8
  let trise = -1
  meas tran trise when function_clk=$&half rise=1 td=$&tfall
  if trise < 0
    echo "function: the run ends inside amplify window $&k"
    quit 1
  end
  let tph2 = -1
  meas tran tph2 when function_ph2=$&half rise=1 td=$&tfall
  if (tph2 < 0) | (tph2 > trise)
    echo "function: amplify window $&k from $&tfall s holds no PH2 pulse"
    quit 1
  end
  let tsample = trise - 3n
  let vsample = 1e30
  let ph2_sample = -1
  meas tran vsample find function_out at=$&tsample
  meas tran ph2_sample find function_ph2 at=$&tsample
  if vsample > 1e29
    echo "function: no OUT sample at $&tsample s"
    quit 1
  end
  if ph2_sample < half
    echo "function: PH2 is low at the sample of amplify window $&k"
    quit 1
  end
  let vout[k] = vsample
  let k = k + 1
  if k < 8
    let tfall = -1
    meas tran tfall when function_clk=$&half fall=1 td=$&trise
    if tfall < 0
      echo "function: the run ends before amplify window $&k"
      quit 1
    end
  end
end

* Print each code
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
let dnl_mid_lsb = (vout[6] - vout[5]) / lsb - 1
echo "err_max_lsb = $&err_max_lsb"
echo "err_255_mv = $&err_255_mv"
echo "dnl_mid_lsb = $&dnl_mid_lsb"
.endc

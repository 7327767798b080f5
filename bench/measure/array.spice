* Jarcap array figures from the ten charges

.control
* Preset the result flag, so that a missing charge leaves it clear
let array_ok = 0

* Collect the bit charges, B0 first
let q = vector(8)
let q[0] = q_b0
let q[1] = q_b1
let q[2] = q_b2
let q[3] = q_b3
let q[4] = q_b4
let q[5] = q_b5
let q[6] = q_b6
let q[7] = q_b7

* Compare every charge with its ideal share of the array and BT
let unit = (q_b7 + q_b6 + q_b5 + q_b4 + q_b3 + q_b2 + q_b1 + q_b0 + q_bt) / 256
let ratio = vector(8)
let bit = 0
while bit lt 8
  let ratio[bit] = q[bit] / (unit * 2^bit)
  let bit = bit + 1
end
let ratio_bt = q_bt / unit
let ratio_f = q_f / (256 * unit)

* Find each carry's step, in end-point LSB, from the step into the lowest set bit
let lsb = (q_b7 + q_b6 + q_b5 + q_b4 + q_b3 + q_b2 + q_b1 + q_b0) / 255
let dnl = vector(8)
let below = 0
let bit = 0
while bit lt 8
  let dnl[bit] = (q[bit] - below) / lsb - 1
  let below = below + q[bit]
  let bit = bit + 1
end

* Pick the worst step by magnitude and the code it lands on
let dnl_lsb = vecmax(abs(dnl))
let dnl_code = 0
let dnl_signed = 0
let bit = 0
while bit lt 8
  if abs(dnl[bit]) ge dnl_lsb
    let dnl_code = 2^bit
    let dnl_signed = dnl[bit]
  end
  let bit = bit + 1
end
let gain_error_pct = 100 * (q_f / (256 * unit) - 1)

* Accept only charges within half a share of their ideal
let lowest = vecmin(ratio)
let highest = vecmax(ratio)
let array_ok = (lowest gt 0.5) * (highest lt 1.5) * (ratio_bt gt 0.5) * (ratio_bt lt 1.5) * (ratio_f gt 0.5) * (ratio_f lt 1.5) * (dnl_lsb ge 0)

if array_ok gt 0.5
  echo "dnl_lsb = $&dnl_lsb"
  echo "dnl_code = $&dnl_code"
  echo "dnl_signed = $&dnl_signed"
  echo "gain_error_pct = $&gain_error_pct"
  let bit = 7
  while bit ge 0
    let value = ratio[bit]
    echo "ratio_b$&bit = $&value"
    let bit = bit - 1
  end
  echo "ratio_bt = $&ratio_bt"
else
  echo "array: a charge is missing or outside half a share of its ideal; no figures"
  quit 1
end
.endc

Jarcap noise check: thermal noise of the kit's res_high_po against 4kTR

* Keep the sparse solver, because KLU breaks .noise
.option sparse

* Each resistor hangs from the driven node, and a 1 A test current at its free end reads its resistance in AC
.subckt jarcap_noise_resistor IN OUT w=1 l=1
Xr IN OUT 0 sky130_fd_pr__res_high_po w={w} l={l}
Itest 0 OUT dc 0 ac 1
.ends jarcap_noise_resistor

* Input filter size and the narrow size of the ramp bias chain
Vin in 0 dc {vdd} ac 1
Xwide in out_wide jarcap_noise_resistor w=0.69 l=94.87
Xnarrow in out_narrow jarcap_noise_resistor w=0.35 l=480

* Temperature as a node voltage
Btemp celsius 0 v=temper

.control
* Read the temperature
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
echo "temperature $kelvin K"

* Read each resistance at 1 kHz, then compare its open-circuit noise density with 4kTR
* Vectors do not carry across plots, so the resistance is kept in a control variable.
* The density is the rms noise over 1 to 3 kHz over the square root of the band, where both resistors are white.
set worst = 0
foreach size wide narrow
  ac lin 1 1k 1k
  let res_ohm = real(v(out_{$size}) - v(in))
  set ohms = "$&res_ohm"
  noise v(out_{$size}) vin lin 3 1k 3k
  let res_ohm = $ohms
  let density = onoise_total / sqrt(2e3)
  let thermal = sqrt(4 * 1.380649e-23 * $kelvin * res_ohm)
  let res_kohm = res_ohm / 1e3
  let density_nv = density * 1e9
  let thermal_nv = thermal * 1e9
  let ratio = density / thermal
  echo "res_{$size}_kohm = $&res_kohm"
  echo "noise_{$size}_nv = $&density_nv"
  echo "thermal_{$size}_nv = $&thermal_nv"
  echo "ratio_{$size} = $&ratio"
  let deviation = abs(ratio - 1)
  if deviation > $worst
    set worst = "$&deviation"
  end
end

* Refuse a silent or wrong resistor
let worst = $worst
if worst > 0.03
  echo "resistor: a res_high_po noise density is more than 3 % from 4kTR"
  quit 1
end
.endc
.end

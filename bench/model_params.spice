* Jarcap model parameters: array charges and the op-amp's DC transfer

* Extracted array alone, every plate on its own probe
Xarray s f bt b7 b6 b5 b4 b3 b2 b1 b0 sub jarcap_array
.include bench/measure/array_charges.spice

* Op-amp and bias, with a servo that holds OUT at vt
* INN = OUT - vt + INP closes a unity loop whose error is the op-amp's own
* input voltage, so OUT settles at vt less Vd and Vd reads directly.
Vdd_amp vdd_amp 0 {vdd}
Vinp inp 0 0.3
Vt vt 0 0.3
Binn inn 0 v = v(out) - v(vt) + v(inp)
Xb_pd 0 0 0 vdd_amp vdd_amp pd sky130_fd_sc_hd__buf_2
Xamp vdd_amp 0 inp inn out ibias pd jarcap_opamp
Xbias vdd_amp 0 ibias pd jarcap_bias
Cnext out 0 2p

.control
* Hand over the plate charges and the array's charge to the substrate
* print keeps numdgt digits, where echo keeps six.
let param_c_b0 = q_b0
let param_c_b1 = q_b1
let param_c_b2 = q_b2
let param_c_b3 = q_b3
let param_c_b4 = q_b4
let param_c_b5 = q_b5
let param_c_b6 = q_b6
let param_c_b7 = q_b7
let param_c_bt = q_bt
let param_c_f = q_f
let param_c_p = q_sub
print param_c_b0 param_c_b1 param_c_b2 param_c_b3 param_c_b4 param_c_b5 param_c_b6 param_c_b7
print param_c_bt param_c_f param_c_p

* Sweep OUT over the output range and hand over Vd at each point
* Steps of 50 mV keep the model's linear interpolation within 1 uV of Vd at the points between, read from a
* sweep in 25 mV steps at each sign-off corner, and halve the sweep's time.
save v(out) v(inp) v(inn)
dc vt 0.30 1.30 0.05
let vd = v(inp) - v(inn)
let point = 0
let points = length(vd)
while point < points
  let param_vd_out = v(out)[point]
  let param_vd_in = vd[point]
  print param_vd_out param_vd_in
  let point = point + 1
end
.endc

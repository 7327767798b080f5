* Jarcap array charges

* Drive S and hold every bottom plate, and the substrate (sub), at 0 V through its own current probe
* The capacitance from S to a plate is the same either way round, so one AC run reads all ten charges.
Vs s 0 dc 0 ac 1
Vf f 0 0
Vbt bt 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vsub sub 0 0

.control
save i(vf) i(vbt) i(vb7) i(vb6) i(vb5) i(vb4) i(vb3) i(vb2) i(vb1) i(vb0) i(vsub)
ac lin 1 1meg 1meg

* Convert each probe current to the charge for 1 V on S
let omega = 2 * pi * real(frequency)
let q_f = imag(i(vf)) / omega
let q_bt = imag(i(vbt)) / omega
let q_b7 = imag(i(vb7)) / omega
let q_b6 = imag(i(vb6)) / omega
let q_b5 = imag(i(vb5)) / omega
let q_b4 = imag(i(vb4)) / omega
let q_b3 = imag(i(vb3)) / omega
let q_b2 = imag(i(vb2)) / omega
let q_b1 = imag(i(vb1)) / omega
let q_b0 = imag(i(vb0)) / omega
let q_sub = imag(i(vsub)) / omega
.endc

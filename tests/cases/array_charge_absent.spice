Jarcap array measurement case: charge of bit 3 absent
* The charges are given as numbers, as the charge script would leave them, with q_b3 never set

R1 a 0 1

.control
let q_f = 2.56e-12
let q_bt = 1e-14
let q_b7 = 1.28e-12
let q_b6 = 6.4e-13
let q_b5 = 3.2e-13
let q_b4 = 1.6e-13
let q_b2 = 4e-14
let q_b1 = 2e-14
let q_b0 = 1e-14
.endc

.include bench/measure/array.spice
.end

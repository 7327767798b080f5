Jarcap array measurement case: bit 3 not connected
* Ideal capacitors, counted in 10 fF units

.subckt jarcap_array S F BT B7 B6 B5 B4 B3 B2 B1 B0 VSS
Cb7 S B7 {128 * 10f}
Cb6 S B6 {64 * 10f}
Cb5 S B5 {32 * 10f}
Cb4 S B4 {16 * 10f}
Cb3 S B3 {0 * 10f}
Cb2 S B2 {4 * 10f}
Cb1 S B1 {2 * 10f}
Cb0 S B0 {1 * 10f}
Cbt S BT {1 * 10f}
Cf S F {256 * 10f}
Cs S VSS 1p
.ends jarcap_array

Xdut s f bt b7 b6 b5 b4 b3 b2 b1 b0 0 jarcap_array

.include bench/measure/array_charges.spice
.include bench/measure/array.spice
.end

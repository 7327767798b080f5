Jarcap array charge ratios, extracted array alone

* Array with its ring and substrate on the substrate probe
Xdut s f bt b7 b6 b5 b4 b3 b2 b1 b0 sub jarcap_array

.include bench/measure/array_charges.spice
.include bench/measure/array.spice
.end

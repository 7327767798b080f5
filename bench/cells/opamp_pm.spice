Jarcap op-amp phase margin: drawn op-amp in the reset and amplify loops
.include spice/jarcap_bias.spice
.include spice/jarcap_switches.spice
.include spice/jarcap_array.spice
.include bench/body/pm.spice
.end

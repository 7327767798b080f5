Jarcap phase margin: reset and amplify loops with a Tian probe at the op-amp output
.include bench/body/pm.spice
.end

Jarcap phase margin: reset and amplify loops with a Tian probe at the op-amp output
* Give the first Newton pass of the operating point its default 100 iterations, not the 1000 of the sign-off
* options, because it never converges in these held loops and gmin stepping then does.
.option itl1=100
.include bench/body/pm.spice
.end

Jarcap bias start-up: drawn bias with the op-amp as its load
.include spice/jarcap_opamp.spice
.include bench/body/startup.spice
.end

Jarcap bias start-up
.include bench/body/startup.spice
.end

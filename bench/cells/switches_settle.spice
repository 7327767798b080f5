Jarcap switches settling: drawn switches in a full-scale step
.include spice/jarcap_opamp.spice
.include spice/jarcap_bias.spice
.include spice/jarcap_array.spice
.include bench/body/settle.spice
.end

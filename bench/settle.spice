Jarcap settling: one reset, then code 255 held in amplify for 3 us
.include bench/body/settle.spice
.end

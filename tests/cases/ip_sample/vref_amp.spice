.include vref_pair.spice
.subckt vref_amp VDD VSS OUT
xpair VDD VSS OUT vref_pair
.ends vref_amp

* The cells of bench trim
* vref_core
.subckt vref_core VDD VSS GP
r1 GP VSS 1k
.ends vref_core
* vref_mid
.subckt vref_mid VDD VSS GP
+ EXTRA
x1 VDD VSS GP vref_core
.ends vref_mid
* vref_pair
.subckt vref_pair VDD VSS OUT
r1 OUT VSS 1k
.ends vref_pair

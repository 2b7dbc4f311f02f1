.subckt vref_board VDD VSS VREF
xtop VDD VSS VREF vref_top
xbias VDD VSS vref_bias
.ends vref_board

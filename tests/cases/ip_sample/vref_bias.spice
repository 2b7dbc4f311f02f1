.subckt vref_bias VDD VSS
xr VDD VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends vref_bias

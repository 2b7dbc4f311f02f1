.subckt vref_untitled A B
xr A B B sky130_fd_pr__res_xhigh_po w=5.73 l=10
.ends vref_untitled

* vref_leaf: a 3x3 array of 5.73 um units, 4,800 um^2 a side, 400 kohm, knee near 50 degC
.subckt vref_leaf A B
xr A B B sky130_fd_pr__res_xhigh_po w=5.73 l=10
.ends vref_leaf

* vref_aux: the tap capacitors across R2A and the test-pin replica's R2 copy
.subckt vref_aux VA TA VB TB VBER VSS

* compensated taps: C across R2A near 3x the pair's gate capacitance at the tap, 14.5 pF
xcta VA TA sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xctb VB TB sky130_fd_pr__cap_mim_m3_1 w=85 l=85

* VBE replica for the test pin: R2 copy, narrow units
xrra VBER rr1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrb rr1 rr2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrc rr2 rr3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrd rr3 rr4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrre rr4 rr5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrf rr5 rr6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrg rr6 rr7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrh rr7 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
.ends vref_aux

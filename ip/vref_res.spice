* vref_res: R1's fixed part, R2A and R2B of both nodes (two parallel strings each) and R3, all 5.73 um xhigh_po units interdigitated about one centre, dummies at the row ends; typed out by scripts/vref_res_netlist.py
.subckt vref_res VA TA VB TB R1E VREF R3E VSS

* R1 fixed part, node B to the trim chain
xr1_1 VB n1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=25.59
xr1_2 n1_1 n1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=25.59
xr1_3 n1_2 n1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=25.59
xr1_4 n1_3 R1E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=25.59

* R2 of node A over its tap, two strings
xr2aa_1 VA n2aa0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_2 n2aa0_1 n2aa0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_3 n2aa0_2 n2aa0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_4 n2aa0_3 TA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_5 VA n2aa1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_6 n2aa1_1 n2aa1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_7 n2aa1_2 n2aa1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2aa_8 n2aa1_3 TA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3

* R2 of node A under its tap
xr2ba_1 TA n2ba0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_2 n2ba0_1 n2ba0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_3 n2ba0_2 n2ba0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_4 n2ba0_3 n2ba0_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_5 n2ba0_4 n2ba0_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_6 n2ba0_5 n2ba0_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_7 n2ba0_6 n2ba0_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_8 n2ba0_7 n2ba0_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_9 n2ba0_8 n2ba0_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_10 n2ba0_9 n2ba0_10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_11 n2ba0_10 n2ba0_11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_12 n2ba0_11 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_13 TA n2ba1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_14 n2ba1_1 n2ba1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_15 n2ba1_2 n2ba1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_16 n2ba1_3 n2ba1_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_17 n2ba1_4 n2ba1_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_18 n2ba1_5 n2ba1_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_19 n2ba1_6 n2ba1_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_20 n2ba1_7 n2ba1_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_21 n2ba1_8 n2ba1_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_22 n2ba1_9 n2ba1_10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_23 n2ba1_10 n2ba1_11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ba_24 n2ba1_11 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3

* R2 of node B over its tap
xr2ab_1 VB n2ab0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_2 n2ab0_1 n2ab0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_3 n2ab0_2 n2ab0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_4 n2ab0_3 TB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_5 VB n2ab1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_6 n2ab1_1 n2ab1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_7 n2ab1_2 n2ab1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2ab_8 n2ab1_3 TB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3

* R2 of node B under its tap
xr2bb_1 TB n2bb0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_2 n2bb0_1 n2bb0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_3 n2bb0_2 n2bb0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_4 n2bb0_3 n2bb0_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_5 n2bb0_4 n2bb0_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_6 n2bb0_5 n2bb0_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_7 n2bb0_6 n2bb0_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_8 n2bb0_7 n2bb0_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_9 n2bb0_8 n2bb0_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_10 n2bb0_9 n2bb0_10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_11 n2bb0_10 n2bb0_11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_12 n2bb0_11 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_13 TB n2bb1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_14 n2bb1_1 n2bb1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_15 n2bb1_2 n2bb1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_16 n2bb1_3 n2bb1_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_17 n2bb1_4 n2bb1_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_18 n2bb1_5 n2bb1_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_19 n2bb1_6 n2bb1_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_20 n2bb1_7 n2bb1_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_21 n2bb1_8 n2bb1_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_22 n2bb1_9 n2bb1_10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_23 n2bb1_10 n2bb1_11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xr2bb_24 n2bb1_11 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3

* R3, VREF to the output trim's segments at its VSS end
xr3_1 VREF n3_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81
xr3_2 n3_1 n3_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81
xr3_3 n3_2 n3_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81
xr3_4 n3_3 n3_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81
xr3_5 n3_4 n3_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81
xr3_6 n3_5 R3E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=159.81

* dummies at the row ends
xrdum_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
xrdum_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=206.3
.ends vref_res

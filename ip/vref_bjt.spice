* vref_bjt: Q1 of nine units spread through a 9x9 core of Q2's 72, the test-pin replica and 39 dummies in the ring around it; typed out by scripts/vref_bjt_netlist.py
.subckt vref_bjt EA EB ER VSS

* node A, Q1: nine units spread through the core, their centroid at its centre
xq1_1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_5 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_6 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_7 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_8 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_9 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* node B, Q2: the core's other 72 units
xq2_1 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_45 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_46 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_47 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_48 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_49 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_50 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_51 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_52 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_53 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_54 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_55 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_56 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_57 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_58 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_59 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_60 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_61 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_62 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_63 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_64 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_65 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_66 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_67 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_68 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_69 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_70 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_71 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_72 VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* test-pin replica, one position of the ring: one unit on a leg's current, nine times Q1's density, so its VBE sits about 57 mV over node A's
xqr VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40

* the rest of the ring: dummies with every terminal on VSS
xqd_1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_25 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_26 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_27 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_28 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_29 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_30 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_31 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_32 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_33 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_34 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_35 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_36 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_37 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_38 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_39 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends vref_bjt

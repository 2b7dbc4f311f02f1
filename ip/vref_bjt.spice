* vref_bjt: Q1 at the centre of a 3x3 with the eight Q2 units around it, the replica's PNP and fifteen dummies in the ring
.subckt vref_bjt EA EB ER VSS

* node A, centre of the array
xq1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* node B, the eight units around Q1
xq2a VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* test-pin replica, one position of the outer ring
xqr VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40

* the rest of the outer ring: dummies with every terminal on VSS
xqd01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends vref_bjt

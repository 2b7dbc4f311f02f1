* vref_curv: curvature correction, its own self-biased ptat cell, the ptat node and the knee current inl into vref
.subckt vref_curv VDD VSS VREF PTAT EN SU PSNS
* ptat cell: su is the mirror gate line, psns the unit emitter
* (a zero-current state: the start-up sinks from su until psns reads a vbe)
xp1 PSNS SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for headroom at 1.62 V cold, long for matching
xp2 nb SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, same as p1
xq1 VSS VSS PSNS sky130_fd_pr__pnp_05v5_W0p68L0p68 ; unit emitter
* eight units, 1 : 8
xq8_0 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_1 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_2 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_3 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_4 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_5 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_6 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8_7 VSS VSS nq sky130_fd_pr__pnp_05v5_W0p68L0p68
* r1, ten 50k units, 0.1 uA at 27 C
xr1_0 nb nr1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_1 nr1 nr2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_2 nr2 nr3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_3 nr3 nr4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_4 nr4 nr5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_5 nr5 nr6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_6 nr6 nr7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_7 nr7 nr8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_8 nr8 nr9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
xr1_9 nr9 nq VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
* forcing amplifier: psns and nb equal, drives su
xpb bias SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit copy for the tails
* two units: tails get half a unit
xmb0 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; amplifier tail, 50 nA
xmia lg nb tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair: 64 um2, offset << vt ln8
xmib SU PSNS tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, matched to mia
* load, two units
xpla lg lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplb SU lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ptat copy into r4, 31 units, 3.4 uA: ptat = 31 x 2/10 x vt ln8
xpc0 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc6 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc7 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc8 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc9 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc10 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc11 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc12 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc13 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc14 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc15 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc16 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc17 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc18 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc19 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc20 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc21 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc22 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc23 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc24 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc25 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc26 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc27 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc28 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc29 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc30 ptop SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4a ptop PTAT VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9 ; knee drive = 1.5 x ptat
xr4b0 PTAT r4m VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9 ; 100k source impedance
xr4b1 r4m VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=15.9 ; second unit of r4b
* knee: 1.5 ptat against the cell's vbe through a matched pair
xmnl dnl ptop x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to mr: threshold cancels
xmr VDD PSNS s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica on the vbe
xr5a x r5m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=235 ; inl = drive / r5: a ratio to r3
xr5b r5m s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=235 ; second half of r5
xmen s EN t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail switch, off in mode 11
xmc t PTAT tk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; starves the tail below about 40 C
* tail, two units: one cell current
xmtk0 tk bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtk1 tk bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inl into vref, 4 : 1: four diode units divide by 4
xpd0 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo VREF dnl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, plain vt: 13 pA off at ff 125 C
xpoff dnl EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: mirror gate to vdd
.ends vref_curv

* vref_mirror: cascoded lvt PMOS mirror on GP: legs A, B and VREF of 800 um^2 each over about 0.3 V of degeneration, the replica and amplifier-bias legs, and the cascode bias
.subckt vref_mirror VDD VSS GP VA VB VREF VBER IBA

* mirror legs on GP, lvt for headroom at 1.62 V and -40 C; their sources sit about 0.3 V
* under VDD on degeneration resistors, so that a leg's error follows the resistors' ratio more
* than the devices' threshold, whose share falls by 1 + gm R, about 3.7
xmpa sa GP ua VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmpb sb GP ub VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmpo so GP uo VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6

* degeneration, about 125 kohm a leg: two strings of four units, four times one string's area,
* because a leg's current error follows this ratio almost 1:1; kept out of vref_res, where
* units next to R2 and R3 coupled the supply into the taps and cost 11 dB of PSRR
xrda_1 VDD nda0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_2 nda0_1 nda0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_3 nda0_2 nda0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_4 nda0_3 ua VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_5 VDD nda1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_6 nda1_1 nda1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_7 nda1_2 nda1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrda_8 nda1_3 ua VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_1 VDD ndb0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_2 ndb0_1 ndb0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_3 ndb0_2 ndb0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_4 ndb0_3 ub VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_5 VDD ndb1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_6 ndb1_1 ndb1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_7 ndb1_2 ndb1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdb_8 ndb1_3 ub VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_1 VDD ndo0_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_2 ndo0_1 ndo0_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_3 ndo0_2 ndo0_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_4 ndo0_3 uo VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_5 VDD ndo1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_6 ndo1_1 ndo1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_7 ndo1_2 ndo1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xrdo_8 ndo1_3 uo VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179

* replica leg: same current as leg A, small and unmatched
xmpr sr GP ur VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdr ur VDD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=88
* half current: about 1.2 uA of bias for the amplifier
xmpi si GP ui VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrdi ui VDD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=176

* cascodes, W/L = 10 so they take little headroom
xmca VA GC sa VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcb VB GC sb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmco VREF GC so VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcr VBER GC sr VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmci IBA GC si VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascode bias: a leg's current through its own drop and a starved diode, so GC sits
* about 0.2 V under the mirror devices' drains at slow_cold, -40 C
xmgc GC GC ugc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdgc ugc VDD VSS sky130_fd_pr__res_xhigh_po w=0.69 l=115
* half a leg's current: the drop above GC stays small against the resistor below,
* so GC follows VDD at 10 kHz; the resistor's share is there for start-up
xrgc GC VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1470
xmpg nd GP ug VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrdg ug VDD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=176
xmnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns GC nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vref_mirror

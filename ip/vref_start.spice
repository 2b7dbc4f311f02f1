* vref_start: self-biased start-up: kicks the core until node A exceeds its own PNP's VBE, and the PTAT cell until its emitter does; precharges the amplifier's bias line IB
.subckt vref_start VDD VSS GP VBE SU PSNS IB

* bias, always on: about 120 nA at tt, 40 nA at ss, -40 C, 1.62 V
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb pb nb VSS sky130_fd_pr__res_xhigh_po w=0.35 l=880
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBE at 1/10 of Q1's current: node A must climb past it before release
xmps vs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs VSS VSS vs sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator: kick high while node A sits below vs
xmt tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 kick VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 ld vs tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 ld ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 kick ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core kick: pull GP down while the amplifier is unbiased
xmk GP kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a biased amplifier holds TA = TB in the false window and outpulls the GP kick,
* so also lift node A: the amplifier itself then drives GP down
xmib kickb kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip kickb kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a few uA into node A
xmka VBE kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ptat cell kick: the dead cell's emitter still leaks up to about 0.4 V,
* so compare it with vs as well; running, it sits about 80 mV above vs
xmt2 tail2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 kick2 PSNS tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 ld2 vs tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 ld2 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 kick2 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel, yet about 17 uA out of SU at full drive (tt)
xmk2 SU kick2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias precharge: the degenerated legs cap the core's current while it starts,
* and IBA alone takes about 100 us to charge the 70 pF of gates on IB, so a few uA go
* into IB until a long nfet like the bias stack sees it carry a third of its current or so
xmbd ibq IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbl ibq pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi ibqb ibq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbj ibqb ibq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbb IB ibqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_start

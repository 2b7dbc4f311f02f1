* vref_start: self-biased start-up: kicks the core until node A exceeds its own PNP's VBE, and the PTAT cell until its emitter does; precharges the amplifier's bias line IB
* running, five branches are on: bias, vs, two tails, ibq; 0.49 uA at tt, 27 c
* (0.65 uA at ff, 1.98 v, -40 c); every kick and its level shifter is off
* levels here: the startup deck's end point with the nodes kept, schematics, commit 79c651d
.subckt vref_start VDD VSS GP VBE SU PSNS IB

* bias, always on: about 120 nA at tt, 55 nA at ss, -40 C, 1.62 V
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb pb nb VSS sky130_fd_pr__res_xhigh_po w=0.35 l=880
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference vs: own pnp at a quarter of the bias, 25 nA at tt
* q1 / qs current: 38 at tt, 29 at ff, 1.98 v, -40 c, 61 at ss, 1.62 v, -40 c; q1 is nine units,
* so its current density over qs's is a ninth of that: 4.2, 3.2 and 6.8
* node a above vs: VT ln of that, about 37 mV at tt and 23 mV at ff, 1.98 v, -40 c (least;
* 96 and 68 mV while q1 was one unit)
* dead ptat cell, kick held off: psns 164 mV or more below vs (ff, 125 c)
* vs's own spread, xmps against xmpb: 1.5 to 2.2 mV sigma
xmps vs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs VSS VSS vs sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator a: kick while node a sits below vs
* offset sigma: pair 1.37 mV, loads 2.43 mV x gm ratio 0.28 to 0.39: 1.52 to 1.66 mV
* node a's margin: about 23 mV = 14 sigma at ff, 1.98 v, -40 c; startup_offset applies 10 mV (6 sigma)
xmt tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 kick VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2: 0.97 mV
xm2 ld vs tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion: high gm
* loads: two w=1 l=20 in series, 40 um2 (1.72 mV), strong inversion: low gm
xml1a ld ld l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1b l1 ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2a kick ld l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2b l2 ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick to the rails: the comparator's low is its tail, up to 0.3 v,
* so a plain nfet against a pb copy makes kickb, an inverter kickg
xmcp kickb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 nA
xmcn kickb kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgn kickg kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgp kickg kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core kick: pull GP down while the amplifier is unbiased; 20 to 60 uA at full drive
xmk GP kickg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a biased amplifier holds TA = TB in the false window and outpulls the GP kick,
* so also lift node A: the amplifier itself then drives GP down
* a few uA into node A
xmka VBE kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ptat cell kick: the dead cell's emitter still leaks up to about 0.2 V (ff, 125 c),
* so compare it with vs as well; comparator b as comparator a
* psns above vs: 99 mV at tt, 71 mV = 47 sigma at ff, 1.98 v, -40 c
xmt2 tail2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 kick2 PSNS tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 ld2 vs tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml3a ld2 ld2 l3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3b l3 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4a kick2 ld2 l4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4b l4 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 kick2b pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn2 kick2b kick2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgn2 kick2g kick2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgp2 kick2g kick2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel, yet about 20 uA out of SU at full drive (tt)
xmk2 SU kick2g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias precharge: the degenerated legs cap the core's current while it starts,
* and IBA alone takes about 100 us to charge the 70 pF of gates on IB, so a few uA go
* into IB until a long nfet like the bias stack sees it carry a third of its current or so
xmbd ibq IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbl ibq pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi ibqb ibq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbj ibqb ibq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbb IB ibqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_start

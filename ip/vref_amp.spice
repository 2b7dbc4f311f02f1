* vref_amp: the rest of the two-stage Miller amplifier: folded first stage with VDD-referenced loads, PMOS common-source second stage driving GP, 4 pF with a 400 kohm nulling resistor; a wake-up that holds X off the folded stage until the pair and the loads conduct
.subckt vref_amp VDD VSS INP INN OUT IB D1 D2 S

* bias reference, a six-high stack like the sinks: 1 ua, 30/18 of a sink
xnba IB IB REF1 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnbb REF1 IB REF2 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnbc REF2 IB REF3 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnbd REF3 IB REF4 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnbe REF4 IB REF5 VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnbf REF5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pmos bias, 0.25 ua, stacked like the sinks so the fold current tracks
xnbpa BP IB PREF1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnbpb PREF1 IB PREF2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnbpc PREF2 IB PREF3 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnbpd PREF3 IB PREF4 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnbpe PREF4 IB PREF5 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnbpf PREF5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpbp BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pmos reference

* wake-up: x stays off the folded stage until the pair conducts, else the sinks pull x
* down through rz while g and s still settle, and xpo drives gp high
* pair replica, one unit on each input so the taps load alike
xwr1 WD INP S S sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 50 to 90 na, 4% of the tail
xwr2 WD INN S S sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwd WD WD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* common-source servo: 30 times the load copy less twice the pair copy into s
xwm RP WD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp RP RP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrq Q RP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the pair
xgla WG1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; load copy, 1/7 of a stack
xglb WG G WG1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwg WG WG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqm Q WG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqd Q Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the difference
xsc S Q VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 1 to 4 ua, off once the tail runs
* hold: f high from the tail's arrival until the pair and the loads both conduct
xfua FU BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; tail copy, 30 to 50 na
xfub F BP FU VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfm F WD FM VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pair at a quarter of its share
xfn FM WG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; and the loads: g has come down
xfin FB F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfip FB F VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfjn FD FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfjp FD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xftn XF FB X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; x to the folded stage
xftp XF FD X VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfg XF FB G VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; held: output side as a second diode
* bp precharge: most of bp's fall as soon as ib is up, not over 15 us
xbr BQ BP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=4.58 ps=4.58 ; 0.3 of xpbp
xbna BQ IB BQ1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/5 of the bp stack's density:
xbnb BQ1 IB BQ2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases near 0.7 of the tail
xbnc BQ2 IB BQ3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnd BQ3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp BP BQ VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stops near a threshold: no tail overshoot

* nmos cascode bias
xpcn CN BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.2 ua
xncn CN CN CNLOW VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; replica of the nmos cascodes
* triode, l = 40 in all: sets the sink drains near 0.25 v
xncb1 CNLOW CN CNMID VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb2 CNMID CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode bias
xncp CP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; about 0.25 ua
xpcp CP CP CPLOW VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica of the pmos cascodes
* triode, l = 40 in all: loads get 0.4 to 0.55 v
xpcba CPLOW CP CPMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcbb CPMID CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
xpt S BP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; about 1.4 ua, 0.7 ua a side: charges the pair's 50 pF within the start-up

* folded sinks
* long stacks keep gm low against the pair's, so their mismatch counts less at the input
* side 1, 0.9 ua, l = 120 in all
xns1a D1 IB SINKA1 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns1b SINKA1 IB SINKA2 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns1c SINKA2 IB SINKA3 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns1d SINKA3 IB SINKA4 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns1e SINKA4 IB SINKA5 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns1f SINKA5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
* side 2, matches side 1
xns2a D2 IB SINKB1 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns2b SINKB1 IB SINKB2 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns2c SINKB2 IB SINKB3 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns2d SINKB3 IB SINKB4 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns2e SINKB4 IB SINKB5 VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58
xns2f SINKB5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=20 ad=7.83 as=7.83 pd=54.58 ps=54.58

* nmos cascodes, 0.2 ua, weak inversion
xnc1 XF CN D1 VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output side
xnc2 G CN D2 VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; diode side of the mirror

* cascoded pmos mirror, long stacks for matching
* lvt loads because a plain pfet's vsg leaves the diode side no headroom at 1.62 v and -40 C
* load side 1, 0.2 ua, l = 80 in all
xpl1a Y1 G LOADA1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl1b LOADA1 G LOADA2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl1c LOADA2 G LOADA3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl1d LOADA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load side 2, matches side 1
xpl2a Y2 G LOADB1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl2b LOADB1 G LOADB2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl2c LOADB2 G LOADB3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl2d LOADB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pmos cascodes
xpc1 XF CP Y1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output side
xpc2 G CP Y2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; diode side

* second stage
xpo OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, gm2 20 to 30 us
xno OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; about 1.6 ua

* miller compensation
xrz X Z VSS sky130_fd_pr__res_xhigh_po w=1.41 l=280 ; about 400 kohm, zero near 100 khz in the left half plane
xcc Z OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; about 4 pF

.ends vref_amp

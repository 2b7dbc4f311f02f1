* vref_pair: the error amplifier's pfet_01v8_lvt input pair, 4,800 um^2 a side, drawn common-centroid
.subckt vref_pair D1 D2 S INP INN B

* side 1, eight units of 600 um^2: 4800 um^2, sigma vth 0.16 mV
* longest l the model bins allow; w/l 12 a side, weak inversion at 0.35 ua
xp1a D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1b D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1c D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1d D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1e D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1f D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1g D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1h D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* side 2, eight units, matching side 1 unit for unit
xp2a D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2b D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2c D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2d D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2e D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2f D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2g D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2h D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends vref_pair

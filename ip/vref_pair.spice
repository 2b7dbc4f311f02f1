.subckt vref_pair D1 D2 S INP INN B

* side 1, eight units
xp1a D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 8 x 600 um^2 = 4800 um^2, sigma vth 0.16 mV
xp1b D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; longest l the model bins allow
xp1c D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; w/l 12 a side, weak inversion at 0.35 ua
xp1d D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp1e D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp1f D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp1g D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp1h D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

* side 2, eight units
xp2a D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matches side 1 unit for unit
xp2b D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2c D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2d D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2e D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2f D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2g D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit
xp2h D2 INN S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit

.ends vref_pair

* vref_core: current-mode bandgap core with trimmed PTAT resistor
.subckt vref_core VDD VSS GP TA TB VBE VBER VREF IBA TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* mirror legs on GP, lvt for headroom at 1.62 V and -40 C
* W/L = 2 keeps VSG near 0.7 V at 2.4 uA; 200 um^2 a device for leg matching
xmpa sa GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpb sb GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpo so GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpr sr GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
* half width: about 1.2 uA of bias for the amplifier
xmpi si GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascodes, W/L = 10 so they take little headroom
xmca VBE GC sa VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcb nb GC sb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmco VREF GC so VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcr VBER GC sr VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmci IBA GC si VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascode bias: a starved long device sits about 0.3 V above the cascodes' VSG
xmgc GC GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* most of its current comes from the core, so GC follows VDD at 10 kHz;
* the resistor's share is there for start-up
xrgc GC VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=735
xmpg nd GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns GC nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node A: Q1, one unit
xq1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40

* node B: R1 (trimmed) into Q2, eight units
xq2a VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 fixed part, 13 kohm units of 5.73 um width
xr1a nb r1a VSS sky130_fd_pr__res_xhigh_po w=5.73 l=36.8
xr1b r1a r1b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=36.8
xr1c r1b t0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=28.76

* trim segments, each shunted through a switch and a resistor
* about 23x the switch's on-resistance: code up, R1 down, VREF up.
* the LSB is 0.30% of R1, 0.13% of VREF at 27 C, where VREF moves 0.43
* times R1's change; the step grows with that share when hot
xs0 t0 t1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=6.44
xh0 t0 h0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=20.65
xs1 t1 t2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=6.44
xh1 t1 h1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=9.50
xs2 t2 t3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=10.28
xh2 t2 h2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=11.78
xs3 t3 t4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.44
xh3 t3 h3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.52
xs4 t4 e2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=20.65
xh4 t4 h4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=9.34

* trim switches
xsw0 TRIM0 trimb0 h0 t1 VDD VSS vref_core_switch
xsw1 TRIM1 trimb1 h1 t2 VDD VSS vref_core_switch
xsw2 TRIM2 trimb2 h2 t3 VDD VSS vref_core_switch
xsw3 TRIM3 trimb3 h3 t4 VDD VSS vref_core_switch
xsw4 TRIM4 trimb4 h4 e2 VDD VSS vref_core_switch

* R2 at node A, tap at 6/8: 65 kohm units of 5.73 um width
xr2aa VBE taa VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2ab taa TA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2ba TA tba1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bb tba1 tba2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bc tba2 tba3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bd tba3 tba4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2be tba4 tba5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bf tba5 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184

* R2 at node B, the same
xr2ac nb tab VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2ad tab TB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bg TB tbb1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bh tbb1 tbb2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bi tbb2 tbb3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bj tbb3 tbb4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bk tbb4 tbb5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr2bl tbb5 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184

* compensated taps: C across R2A near 3x the pair's gate capacitance at the tap, 14.5 pF
xcta VBE TA sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xctb nb TB sky130_fd_pr__cap_mim_m3_1 w=85 l=85

* R3, five of the same units
xr3a VREF r3a VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr3b r3a r3b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr3c r3b r3c VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr3d r3c r3d VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184
xr3e r3d VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=184

* VBE replica for the test pin: unit PNP and an R2 copy, narrow units
xqr VSS VSS VBER sky130_fd_pr__pnp_05v5_W3p40L3p40
xrra VBER rr1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrb rr1 rr2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrc rr2 rr3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrd rr3 rr4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrre rr4 rr5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrf rr5 rr6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrg rr6 rr7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
xrrh rr7 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=44.5
.ends vref_core

.subckt vref_core_switch ON OFF A B VDD VSS
* bit inverter
xmin OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lvt transmission gate, about 0.6 kohm at ss, -40 C, 1.62 V with the signal at 0.8 V: 23x under
* the smallest shunt resistor; bodies on the rails, so the junctions hold R1's nodes to the supply
xmsn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmsp A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends vref_core_switch

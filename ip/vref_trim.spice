* vref_trim: R1's five trim segments, each shunted through an xhigh_po resistor and an lvt transmission gate
.subckt vref_trim R1E EB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* segments and their shunts, each shunt about 23x its switch's on-resistance:
* code up, R1 down, VREF up.
* the LSB is 0.30% of R1, 0.13% of VREF at 27 C, where VREF moves 0.43
* times R1's change; the step grows with that share when hot
xs0 R1E t1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=6.44
xh0 R1E h0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=20.65
xs1 t1 t2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=6.44
xh1 t1 h1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=9.50
xs2 t2 t3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=10.28
xh2 t2 h2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=11.78
xs3 t3 t4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=14.44
xh3 t3 h3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10.52
xs4 t4 EB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=20.65
xh4 t4 h4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=9.34

* trim switches
xsw0 TRIM0 trimb0 h0 t1 VDD VSS vref_trim_switch
xsw1 TRIM1 trimb1 h1 t2 VDD VSS vref_trim_switch
xsw2 TRIM2 trimb2 h2 t3 VDD VSS vref_trim_switch
xsw3 TRIM3 trimb3 h3 t4 VDD VSS vref_trim_switch
xsw4 TRIM4 trimb4 h4 EB VDD VSS vref_trim_switch
.ends vref_trim

.subckt vref_trim_switch ON OFF A B VDD VSS
* bit inverter
xmin OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lvt transmission gate, about 0.6 kohm at ss, -40 C, 1.62 V with the signal at 0.8 V: 23x under
* the smallest shunt resistor; bodies on the rails, so the junctions hold R1's nodes to the supply
xmsn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmsp A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends vref_trim_switch

* vref_otrim: the output-scale trim, R3's six binary segments at its VSS end, each shunted through an
* xhigh_po resistor and an NMOS switch with its body on VSS
.subckt vref_otrim R3E VSS OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 VDD

* code up, R3 up, VREF up; a bit at 1 opens its switch and leaves its segment whole. Mid code 32
* (OTRIM5 alone) is R3's design value. Designed for an LSB of 0.0625% of R3 (0.22 kohm of 0.36 Mohm);
* the codes bench measures 0.0617% and a span of -1.98 to +1.91% at tt, 27 C.
* A step is a segment Rs less Rs || (Rh + Ron) = Rs^2/(Rs + Rh + Ron): both are the same 5.73 um
* xhigh_po as R3, so a step is a fixed share of R3 at every temperature and no other TC enters.
* Ron enters with weight (Rs/(Rs + Rh))^2, 0.01 to 0.25 here, so the switches' temperature
* coefficient reaches VREF diluted at least four times (rows tc_otrim_ends hold both ends' TC).
* Every node here sits within 70 mV of VSS: a switch's gate overlap to its supply-driven inverter
* sees a few kohm to ground, not R3 || 10 pF as it would at VREF's end (BP4).
* Rs 1 square (2.04 kohm) where a step is at most a fifth of it (bits 0 to 2); else Rs = 2 steps
* and Rh = Rs, so that Ron's weight is a quarter
xs0 R3E o1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5.73 ; bit 0: 0.22 kohm step, Ron weight 0.01
xh0 R3E h0 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=47.03
xs1 o1 o2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5.73 ; bit 1: 0.45 kohm, weight 0.05
xh1 o1 h1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=20.42
xs2 o2 o3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=5.73 ; bit 2: 0.89 kohm, weight 0.20
xh2 o2 h2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=7.11
xs3 o3 o4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=10.1 ; bit 3: 1.79 kohm, weight 0.26
xh3 o3 h3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=9.82
xs4 o4 o5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=20.28 ; bit 4: 3.57 kohm, weight 0.25
xh4 o4 h4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=19.99
xs5 o5 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=40.66 ; bit 5: 7.15 kohm, weight 0.25
xh5 o5 h5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=40.38

* switches: a bit's inverter drives its NMOS, so a bit at 1 turns the switch off
xsw0 OTRIM0 h0 o1 VDD VSS vref_otrim_switch
xsw1 OTRIM1 h1 o2 VDD VSS vref_otrim_switch
xsw2 OTRIM2 h2 o3 VDD VSS vref_otrim_switch
xsw3 OTRIM3 h3 o4 VDD VSS vref_otrim_switch
xsw4 OTRIM4 h4 o5 VDD VSS vref_otrim_switch
xsw5 OTRIM5 h5 VSS VDD VSS vref_otrim_switch
.ends vref_otrim

.subckt vref_otrim_switch BIT A B VDD VSS
* bit inverter: its output is the switch's gate, static; long channels, because a minimum one leaked
* 0.15 uA a bit at ff, 125 C
xmin on BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip on BIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS switch, source and drain within 70 mV of VSS and its gate at VDD when on, so it sees 1.5 V
* or more of gate drive at every corner: tens of ohms against the 2.5 to 16.5 kohm shunts it closes
* (estimated from its W/L, not simulated alone); body on VSS
xms A on B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends vref_otrim_switch

vref curvloop: the ptat cell's forcing loop broken at su (Middlebrook's probe)
.include ../ip/vref_core.spice
.include ../ip/vref_pair.spice
.include ../ip/vref_amp.spice
.include ../ip/vref_start.spice
.include ../ip/vref_tmux.spice
.include fixture.spice
* the operating point comes from a transient whose sources start at their final values
.param vstart={vdd}

* vref_top with the probe between the forcing amplifier's output (sua) and the mirror
* gate line su; otherwise as in ip/vref_top.spice
.subckt vref_top VDD VSS VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xcore VDD VSS gp ta tb vbe vber VREF iba TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_core
xpair d1 d2 s tb ta s vref_pair
xamp VDD VSS tb ta gp iba d1 d2 s vref_amp
xcurv VDD VSS VREF ptat en su psns sua vref_curv_probe
xstart VDD VSS gp vbe su psns iba vref_start
xmux VDD VSS TM0 TM1 ptat vber VREF TPIN en vref_tmux
vprobe sua su dc 0 ac 0
iprobe 0 su dc 0 ac 0
cwgp gp VSS 40f
cwiba iba VSS 20f
cwptat ptat VSS 20f
cwen en VSS 20f
cwsu su VSS 10f
cwpsns psns VSS 10f
.ends vref_top

* copy of ip/vref_curv.spice under its own name, the forcing amplifier's output
* (drains of xmib and xplba) brought out on sua; every other line as in the leaf
.subckt vref_curv_probe VDD VSS VREF PTAT EN SU PSNS SUA
* ptat cell: su is the mirror gate line, psns the unit emitter
* (a zero-current state: the start-up sinks from su until psns reads a vbe)
* mirror unit on su: two lvt w=1 l=20 in series, strong inversion, error ~ 1/l;
* the copy follows p2 at 1.5 times its error; lvt for headroom at 1.62 V cold
xp1a PSNS SU p11 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b p11 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a nb SU p21 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b p21 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* r1, ten 50k units, 0.1 uA at 27 C; 48 um2 units, as r4's, for the ratio r4 / r1
xr1_0 nb nr1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_1 nr1 nr2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_2 nr2 nr3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_3 nr3 nr4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_4 nr4 nr5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_5 nr5 nr6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_6 nr6 nr7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_7 nr7 nr8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_8 nr8 nr9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
xr1_9 nr9 nq VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92
* forcing amplifier: psns and nb equal, drives su
xpba bias SU pb1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit copy for the tails
xpbb pb1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units: each tail unit gets half a unit
xmb0 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt0 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; amplifier tail, 100 nA: gm for su's load
xmt1 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmia lg nb tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pair: 256 um2, 0.34 mV, long against dibl
xmib SUA PSNS tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pair, matched to mia
* loads: a mirror unit a side at half its current, so lg sits near su;
* together twice the tail when overdriven, so su climbs back from the kick
xplaa lg lg pla1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplab pla1 lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplba SUA lg plb1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplbb plb1 lg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ptat copy into r4, 31 units, 3.4 uA: ptat = 31 x 2/10 x vt ln8
xpc0_a ptop SU pc0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc0_b pc0_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1_a ptop SU pc1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1_b pc1_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_a ptop SU pc2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_b pc2_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3_a ptop SU pc3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3_b pc3_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc4_a ptop SU pc4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc4_b pc4_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc5_a ptop SU pc5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc5_b pc5_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc6_a ptop SU pc6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc6_b pc6_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc7_a ptop SU pc7_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc7_b pc7_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc8_a ptop SU pc8_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc8_b pc8_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc9_a ptop SU pc9_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc9_b pc9_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc10_a ptop SU pc10_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc10_b pc10_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc11_a ptop SU pc11_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc11_b pc11_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc12_a ptop SU pc12_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc12_b pc12_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc13_a ptop SU pc13_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc13_b pc13_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc14_a ptop SU pc14_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc14_b pc14_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc15_a ptop SU pc15_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc15_b pc15_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc16_a ptop SU pc16_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc16_b pc16_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc17_a ptop SU pc17_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc17_b pc17_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc18_a ptop SU pc18_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc18_b pc18_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc19_a ptop SU pc19_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc19_b pc19_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc20_a ptop SU pc20_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc20_b pc20_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc21_a ptop SU pc21_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc21_b pc21_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc22_a ptop SU pc22_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc22_b pc22_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc23_a ptop SU pc23_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc23_b pc23_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc24_a ptop SU pc24_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc24_b pc24_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc25_a ptop SU pc25_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc25_b pc25_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc26_a ptop SU pc26_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc26_b pc26_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc27_a ptop SU pc27_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc27_b pc27_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc28_a ptop SU pc28_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc28_b pc28_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc29_a ptop SU pc29_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc29_b pc29_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc30_a ptop SU pc30_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc30_b pc30_1 SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4a ptop PTAT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92 ; knee drive = 1.5 x ptat
xr4b0 PTAT r4m VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92 ; 100k source impedance
xr4b1 r4m VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=33.92 ; second unit of r4b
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
* inl into vref, 4 : 1: four diode units divide by 4; long for matching
xpd0 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3 dnl dnl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo VREF dnl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, plain vt, long: little leakage off at ff 125 C
xpoff dnl EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: mirror gate to vdd
.ends vref_curv_probe

.control
set num_threads=1
* a plain solve first, then a ramped transient; the guard below rejects a false state
optran 1 1 1 200n 300u 10u
op
let vref_v = v(VREF)
let ptat_v = v(xdut.ptat)
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  alter @vsup[acmag] = 0
  alter @v.xdut.vprobe[acmag] = 1
  ac dec 40 1 100meg
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 40 1 100meg
  * middlebrook's combination of the voltage and current injections
  let tv = -ac1.v(xdut.sua)/ac1.v(xdut.su)
  let ti = -ac2.v.xdut.vprobe#branch/(1 + ac2.v.xdut.vprobe#branch)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac curv_ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph at=curv_ugf_hz
  let pm = 180 + ph_ugf
  echo "curv_pm_deg = $&pm"
  echo "curv_ugf_hz = $&curv_ugf_hz"
  let loop_dc = loop_db[0]
  echo "curv_loop_dc_db = $&loop_dc"
else
  echo "no figure: the operating point is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

vref startup_offset: the startup ramp with +6 sigma on each start-up comparator's reference input
.include ../ip/vref_core.spice
.include ../ip/vref_pair.spice
.include ../ip/vref_amp.spice
.include ../ip/vref_curv.spice
.include ../ip/vref_start.spice
.include ../ip/vref_tmux.spice
.include fixture.spice
* 6 sigma of each comparator's input offset from the kit's coefficients, at its worst corner
* (1.66 mV at ss, 1.62 V, -40 degC; see ip/vref_start.spice); positive delays the release
.param vos_a=10m vos_b=10m

* vref_top with vref_start_os in place of vref_start; otherwise as in ip/vref_top.spice
.subckt vref_top VDD VSS VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xcore VDD VSS gp ta tb vbe vber VREF iba TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_core
xpair d1 d2 s tb ta s vref_pair
xamp VDD VSS tb ta gp iba d1 d2 s vref_amp
xcurv VDD VSS VREF ptat en su psns vref_curv
xstart VDD VSS gp vbe su psns iba vref_start_os
xmux VDD VSS TM0 TM1 ptat vber VREF TPIN en vref_tmux
cwgp gp VSS 40f
cwiba iba VSS 20f
cwptat ptat VSS 20f
cwen en VSS 20f
cwsu su VSS 10f
cwpsns psns VSS 10f
.ends vref_top

* vref_start as in ip/vref_start.spice, renamed, with vosa before xm2's gate and vosb before xm4's
.subckt vref_start_os VDD VSS GP VBE SU PSNS IB
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb pb nb VSS sky130_fd_pr__res_xhigh_po w=0.35 l=880
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps vs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs VSS VSS vs sky130_fd_pr__pnp_05v5_W3p40L3p40
xmt tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 kick VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vosa vsa vs dc {vos_a}
xm2 ld vsa tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml1a ld ld l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1b l1 ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2a kick ld l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2b l2 ld VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp kickb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn kickb kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgn kickg kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgp kickg kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk GP kickg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka VBE kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2 tail2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 kick2 PSNS tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vosb vsb vs dc {vos_b}
xm4 ld2 vsb tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml3a ld2 ld2 l3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3b l3 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4a kick2 ld2 l4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4b l4 ld2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 kick2b pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn2 kick2b kick2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgn2 kick2g kick2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgp2 kick2g kick2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2 SU kick2g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd ibq IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbl ibq pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi ibqb ibq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbj ibqb ibq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbb IB ibqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vref_start_os

.control
set num_threads=1
* the four kicks' drain currents, each positive while it kicks:
* node A (xmka, out of its drain), GP (xmk) and SU (xmk2, into theirs), IB (xmbb, out)
save v(VREF) v(xdut.ptat) @m.xdut.xstart.xmka.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmk2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmbb.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 300u 0 0.1u uic
meas tran vref_v find v(VREF) at=300u
meas tran ptat_v find v(xdut.ptat) at=300u
meas tran kick_a find @m.xdut.xstart.xmka.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran kick_gp find @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran kick_su find @m.xdut.xstart.xmk2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran kick_ib find @m.xdut.xstart.xmbb.msky130_fd_pr__pfet_01v8[id] at=300u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let outside = abs(v(VREF)/vref_v - 1) gt 0.005
  let last = vecmax(time*outside)
  let settle = (last - 10u)*1e6
  if settle lt 0
    let settle = 0
  end
  echo "settle_us = $&settle"
  echo "ptat_v = $&ptat_v"
  let kick_a_na = kick_a*1e9
  let kick_gp_na = kick_gp*1e9
  let kick_su_na = kick_su*1e9
  let kick_ib_na = kick_ib*1e9
  echo "kick_a_na = $&kick_a_na"
  echo "kick_gp_na = $&kick_gp_na"
  echo "kick_su_na = $&kick_su_na"
  echo "kick_ib_na = $&kick_ib_na"
  * the largest of the four
  let kick_na = max(max(kick_a_na, kick_gp_na), max(kick_su_na, kick_ib_na))
  echo "kick_na = $&kick_na"
else
  echo "no figure: the reference did not start (VREF $&vref_v V, PTAT $&ptat_v V after 300 us)"
end
.endc
.end

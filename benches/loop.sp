vref loop: loop gain broken at the error amplifier's output (Tian's probe)
.include ../ip/vref_core.spice
.include ../ip/vref_pair.spice
.include ../ip/vref_amp.spice
.include ../ip/vref_curv.spice
.include ../ip/vref_start.spice
.include ../ip/vref_tmux.spice
.include fixture.spice
* the operating point comes from a transient whose sources start at their final values
.param vstart={vdd}

* vref_top with the probe between the amplifier's output and GP; otherwise as in ip/vref_top.spice
.subckt vref_top VDD VSS VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xcore VDD VSS gp ta tb vbe vber VREF iba TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_core
xpair d1 d2 s tb ta s vref_pair
xamp VDD VSS tb ta gpa iba d1 d2 s vref_amp
xcurv VDD VSS VREF ptat en su psns vref_curv
xstart VDD VSS gp vbe su psns iba vref_start
xmux VDD VSS TM0 TM1 ptat vber VREF TPIN en vref_tmux
vprobe gpa gp dc 0 ac 0
iprobe 0 gp dc 0 ac 0
cwgp gp VSS 40f
cwiba iba VSS 20f
cwptat ptat VSS 20f
cwen en VSS 20f
cwsu su VSS 10f
cwpsns psns VSS 10f
.ends vref_top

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
  let tv = -ac1.v(xdut.gpa)/ac1.v(xdut.gp)
  let ti = -ac2.v.xdut.vprobe#branch/(1 + ac2.v.xdut.vprobe#branch)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph at=ugf_hz
  let pm = 180 + ph_ugf
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf_hz"
  let loop_dc = loop_db[0]
  echo "loop_dc_db = $&loop_dc"
else
  echo "no figure: the operating point is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

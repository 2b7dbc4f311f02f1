error amplifier open loop: gain, gbw, supply sensitivity, pair headroom, current
.include ../ip/vref_core.spice
.include ../ip/vref_pair.spice
.include ../ip/vref_amp.spice
.include ../ip/vref_curv.spice
.include ../ip/vref_start.spice
.include ../ip/vref_tmux.spice
.include fixture.spice
* the whole reference runs beside the amplifier under test and sets its output level and bias
.param vstart={vdd}

* vref_top with an ammeter in IBA; otherwise as in ip/vref_top.spice
.subckt vref_top VDD VSS VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xcore VDD VSS gp ta tb vbe vber VREF iba TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_core
xpair d1 d2 s tb ta s vref_pair
xamp VDD VSS tb ta gp ibaa d1 d2 s vref_amp
xcurv VDD VSS VREF ptat en su psns vref_curv
xstart VDD VSS gp vbe su psns iba vref_start
xmux VDD VSS TM0 TM1 ptat vber VREF TPIN en vref_tmux
viba iba ibaa dc 0
cwgp gp VSS 40f
cwiba iba VSS 20f
cwptat ptat VSS 20f
cwen en VSS 20f
cwsu su VSS 10f
cwpsns psns VSS 10f
.ends vref_top

* amplifier under test: its own supply (vdda; VDD is the circuit's), and a copy of the
* current that the circuit's IBA leg gives its amplifier
vamp vdda 0 {vdd}
fib vdda ib v.xdut.viba 1

* input common mode, 0.75 x vbe
bcm cm 0 v=0.50-0.00145*(temper-27)

* dc servo: holds out as far under vdda as the circuit's GP sits under its VDD,
* through a 1e15 s time constant
* nd carries the input difference in mV, so its tolerance is nanovolts at the input
bgpset gpset 0 v=v(vdda)-(v(VDD)-v(xdut.gp))
berr nerr 0 v=1000*(v(gpset)-v(out))
rservo nerr nd 1e12
cservo nd 0 1000
bdiff inpd 0 v=v(cm)+1e-3*v(nd)
vacp inp inpd dc 0 ac 0.5
vacn inn cm dc 0 ac 0.5 180

* amplifier
xpair_t d1 d2 s inp inn s vref_pair
xamp_t vdda 0 inp inn out ib d1 d2 s vref_amp

* gp load, mirror gate capacitance to vdd
cload out vdda 8p

.control
set num_threads=1
save out nd s d1 d2 vdda cm gpset vamp#branch VREF VDD xdut.ptat xdut.gp v.xdut.viba#branch
* a plain solve first, then a ramped transient; the guards below reject a false state
optran 1 1 1 200n 300u 10u
alter @vsup[acmag] = 0
op
let vref_v = v(VREF)
let ptat_v = v(xdut.ptat)
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive_top = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
let gp_drop = v(VDD)-v(xdut.gp)
let iba_ua = 1e6*v.xdut.viba#branch
let vout_err = v(out)-v(gpset)
let vsd1 = v(s)-v(d1)
let vsd2 = v(s)-v(d2)
let pair_vsd = vsd1
if vsd2 < vsd1
  let pair_vsd = vsd2
end
let idd = -1e6*i(vamp)
let vos_nom = 1e3*v(nd)
set alive = 0
if alive_top
  if abs(vout_err) < 1e-3
    if pair_vsd > 0
      set alive = 1
    end
  end
end
echo "out_v = $&v(out)"
echo "cm_v = $&v(cm)"
echo "gp_drop_v = $&gp_drop"
echo "iba_ua = $&iba_ua"
if $alive = 1
  echo "pair_vsd_v = $&pair_vsd"
  echo "amp_idd_ua = $&idd"
  echo "amp_vos_uv = $&vos_nom"
else
  echo "no figure: the reference is not running or the output is not held (VREF $&vref_v V, PTAT $&ptat_v V, output off by $&vout_err V)"
end

ac dec 10 1e-6 1e8
let gain_db = -1000
let gbw_hz = -1
let ph_deg = 1000
meas ac gain_db find vdb(out) at=1e-6
meas ac gbw_hz when vdb(out)=0 fall=1
let phase = 180/pi*cph(out)
meas ac ph_deg find phase when vdb(out)=0 fall=1
let pm = 180+ph_deg
if $alive = 1
  if gain_db > -1000
    echo "amp_gain_db = $&gain_db"
  end
  if gbw_hz > 0
    echo "amp_gbw_hz = $&gbw_hz"
  end
  if ph_deg < 1000
    echo "amp_pm_deg = $&pm"
  end
end

* supply sensitivity: the amplifier's own supply against its input, small signal at the operating
* point solved above (the rest of the circuit keeps its supply), times the 0.36 V from 1.62 to
* 1.98 V: |out / vdda| over |out / vin| at 1 uHz, where the servo's 1e15 s holds nd. Fresh operating
* points at 1.62 and 1.98 V fell to ngspice's transient fallback with the PNP array of 121 instances, and
* DC sweeps of vdda from the corner's supply hung at slow_cold, -40 C (docs/failures.md)
* (vectors belong to their analysis: the gain goes over as a variable)
set gain_ac = $&gain_db
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0
alter @vamp[acmag] = 1
ac lin 1 1e-6 1e-6
let asup = mag(v(out))
let gdiff = $gain_ac
let adiff = 10^(gdiff/20)
let dvos = 1e6*0.36*asup/adiff
if $alive = 1
  if gdiff > -1000
    echo "amp_dvos_uv = $&dvos"
  end
end
.endc
.end

error amplifier open loop: gain, gbw, supply sensitivity, pair headroom, current
.include ../ip/vref_pair.spice
.include ../ip/vref_amp.spice

* supply and bias
vsup vdd 0 {vdd}
iib vdd ib 1u

* input common mode, 0.75 x vbe
bcm cm 0 v=0.50-0.00145*(temper-27)

* dc servo: holds out at vdd - 0.8 through a 1e15 s time constant
* nd carries the input difference in mV, so its tolerance is nanovolts at the input
berr nerr 0 v=1000*(v(vdd)-0.8-v(out))
rservo nerr nd 1e12
cservo nd 0 1000
bdiff inpd 0 v=v(cm)+1e-3*v(nd)
vacp inp inpd dc 0 ac 0.5
vacn inn cm dc 0 ac 0.5 180

* amplifier
xpair d1 d2 s inp inn s vref_pair
xamp vdd 0 inp inn out ib d1 d2 s vref_amp

* gp load, mirror gate capacitance to vdd
cload out vdd 8p

.control
set num_threads=1
save out nd s d1 d2 vdd cm vsup#branch
op
let vout_err = v(out)-(v(vdd)-0.8)
let vsd1 = v(s)-v(d1)
let vsd2 = v(s)-v(d2)
let pair_vsd = vsd1
if vsd2 < vsd1
  let pair_vsd = vsd2
end
let idd = -1e6*i(vsup)
let vos_nom = 1e3*v(nd)
set alive = 0
if abs(vout_err) < 1e-3
  if pair_vsd > 0
    set alive = 1
  end
end
echo "out_v = $&v(out)"
echo "cm_v = $&v(cm)"
if $alive = 1
  echo "pair_vsd_v = $&pair_vsd"
  echo "amp_idd_ua = $&idd"
  echo "amp_vos_uv = $&vos_nom"
end

ac dec 20 1e-6 1e8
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

* supply sensitivity, out held at vdd - 0.8
set held = 1
alter vsup dc=1.62
op
if abs(v(out)-v(vdd)+0.8) > 1e-3
  set held = 0
end
set vos_low = $&v(nd)
alter vsup dc=1.98
op
if abs(v(out)-v(vdd)+0.8) > 1e-3
  set held = 0
end
let dvos = 1e3*abs(v(nd)-$vos_low)
if $alive = 1
  if $held = 1
    echo "amp_dvos_uv = $&dvos"
  end
end
.endc
.end

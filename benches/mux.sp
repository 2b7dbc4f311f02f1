* vref_tmux: on-resistance, vref leakage, supply current, decode
.include ../ip/vref_tmux.spice

vdd vdd 0 {vdd}
vt0 t0s 0 0
vt1 t1s 0 0
rt0 t0s tm0 1k
rt1 t1s tm1 1k

* signal levels at which each switch is judged
vptat ptat 0 0.46
vvber vber 0 0.8
vvref vref 0 0.75

* tester load, a 1 uA test sink, and a forcing source for the leakage runs
rtest tpin 0 100meg
ctest tpin 0 50p
itest tpin 0 0
vforce frc 0 0
rforce frc tpin 1e12

xdut vdd 0 tm0 tm1 ptat vber vref tpin en vref_tmux

.csparam vddc={vdd}
.options gmin=1e-15 abstol=1e-16 reltol=1e-6
.control
set num_threads=1
set err = 0

* on-resistance: 1 uA pulled through the selected switch
alter itest dc=1u
alter vt0 dc=$&vddc
alter vt1 dc=0
op
let r = (v(ptat) - v(tpin))/1e-6/1e3
set ron_ptat = $&r
alter vt0 dc=0
alter vt1 dc=$&vddc
op
let r = (v(vber) - v(tpin))/1e-6/1e3
set ron_vber = $&r
alter vt0 dc=$&vddc
alter vt1 dc=$&vddc
op
let r = (v(vref) - v(tpin))/1e-6/1e3
set ron_vref = $&r

* decode: distinct levels, tester load only; supply current in each mode
alter itest dc=0
alter vptat dc=0.35
alter vvber dc=0.6
alter vvref dc=0.75
let idd = 0
foreach mode 00 01 10 11
  if $mode = 00
    alter vt0 dc=0
    alter vt1 dc=0
    set want = 0
    set tol = 0.05
  end
  if $mode = 01
    alter vt0 dc=$&vddc
    alter vt1 dc=0
    set want = 0.35
    set tol = 0.005
  end
  if $mode = 10
    alter vt0 dc=0
    alter vt1 dc=$&vddc
    set want = 0.6
    set tol = 0.005
  end
  if $mode = 11
    alter vt0 dc=$&vddc
    alter vt1 dc=$&vddc
    set want = 0.75
    set tol = 0.005
  end
  op
  let bad = 0
  if abs(v(tpin) - $want) > $tol
    let bad = 1
  end
  if $mode = 11
    if v(en) > 0.1*vddc
      let bad = 1
    end
  else
    if v(en) < 0.9*vddc
      let bad = 1
    end
  end
  let e = $err + bad
  set err = $&e
  let i = -i(vdd)
  set idd_$mode = $&i
end

* vref leakage with its switch off (mode 00), tpin forced to 0 and to vdd
alter vt0 dc=0
alter vt1 dc=0
alter rforce = 1
alter vforce dc=0
op
let l0 = abs(i(vvref))
set leak0 = $&l0
alter vforce dc=$&vddc
op
let l1 = abs(i(vvref))
let i = -i(vdd)
let leak = 1e9*l1
if $leak0 > l1
  let leak = 1e9*$leak0
end
let iddmax = i
foreach v $idd_00 $idd_01 $idd_10 $idd_11
  if $v > iddmax
    let iddmax = $v
  end
end
let idd_na = 1e9*iddmax
echo "mux_ron_ptat_kohm = $ron_ptat"
echo "mux_ron_vber_kohm = $ron_vber"
echo "mux_ron_vref_kohm = $ron_vref"
echo "mux_leak_vref_na = $&leak"
echo "mux_idd_na = $&idd_na"
echo "mux_decode_errors = $err"
.endc
.end

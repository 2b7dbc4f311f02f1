input pair alone: drain-current balance, input offset, source-gate voltage
.include ../ip/vref_pair.spice

* supply and tail
vsup vdd 0 {vdd}
itail vdd s 0.7u

* gates at the amplifier's common mode, drains into 0.25 v; vin is inn against inp
vg g 0 0.5
vin gn g 0
vdr dr 0 0.25
vm1 d1 dr 0
vm2 d2 dr 0

xpair d1 d2 s g gn s vref_pair

.control
set num_threads=1
op
let itot = i(vm1) + i(vm2)
let balance = 100*(i(vm1) - i(vm2))/(itot/2)
let vsg = v(s) - v(g)
let d0 = i(vm1) - i(vm2)
* each op is a new plot: carry the readings in variables
set itot = "$&itot"
set balance = "$&balance"
set vsg = "$&vsg"
set d0 = "$&d0"
* input offset: inp less inn where the drain currents balance, by two secant steps
alter vin = 1m
op
let slope = (i(vm1) - i(vm2) - $d0)/1m
let vnull = -$d0/slope
set slope = "$&slope"
set vnull = "$&vnull"
alter vin = $vnull
op
let vnull = $vnull - (i(vm1) - i(vm2))/$slope
set vnull = "$&vnull"
alter vin = $vnull
op
let resid = abs(i(vm1) - i(vm2))/($itot/2)
let vos_mv = -1000*$vnull
if abs($itot) < 0.5e-6
  echo "no figure: tail current not flowing"
else
  if resid > 1e-6
    echo "no figure: the drain currents did not balance within 1 ppm of a side, residual $&resid"
  else
    echo "pair_balance_pct = $balance"
    echo "pair_vos_mv = $&vos_mv"
    echo "pair_vsg_v = $vsg"
  end
end
.endc
.end

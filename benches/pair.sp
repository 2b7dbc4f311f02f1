input pair alone: balance of the two drain currents, source-gate voltage
.include ../ip/vref_pair.spice

* supply and tail
vsup vdd 0 {vdd}
itail vdd s 0.7u

* gates at the amplifier's common mode, drains into 0.25 v
vg g 0 0.5
vdr dr 0 0.25
vm1 d1 dr 0
vm2 d2 dr 0

xpair d1 d2 s g g s vref_pair

.control
set num_threads=1
op
let i1 = i(vm1)
let i2 = i(vm2)
let itot = i1 + i2
let balance = 100*(i1 - i2)/(itot/2)
let vsg = v(s) - v(g)
if abs(itot) < 0.5e-6
  echo "no figure: tail current not flowing"
else
  echo "pair_balance_pct = $&balance"
  echo "pair_vsg_v = $&vsg"
end
.endc
.end

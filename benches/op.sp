vref op: whole reference at mid code after a 10 us supply ramp
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice

.control
set num_threads=1
save v(VREF) v(xdut.ptat) i(vsup)
tran 0.2u 200u 0 0.2u uic
meas tran vref_v find v(VREF) at=200u
meas tran ptat_v find v(xdut.ptat) at=200u
meas tran idd_a avg i(vsup) from=150u to=200u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let err = (vref_v/0.75 - 1)*100
  let idd = -idd_a*1e6
  echo "vref_err_pct = $&err"
  echo "idd_ua = $&idd"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

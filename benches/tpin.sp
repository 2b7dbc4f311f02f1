vref tpin: PTAT node on the test pin, 1 ms after selection, into the tester's load
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
.param tsw=200u m0n=1

.control
set num_threads=1
save v(VREF) v(TPIN) v(xdut.ptat)
tran 0.5u 1.2m 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
meas tran tpin_v find v(TPIN) at=1.2m
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let err = abs(tpin_v - ptat_v)*1000
  echo "tpin_err_mv = $&err"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

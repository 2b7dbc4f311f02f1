vref tpinvbe: base-emitter replica on the test pin (mode 10), then back to mode 00
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
.param tsw=200u m1n=1 tsw2=1.2m m1nn=0

.control
set num_threads=1
save v(VREF) v(TPIN) v(xdut.ptat) v(xdut.vber)
tran 0.5u 1.4m 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
meas tran vber_v find v(xdut.vber) at=195u
meas tran tpin_v find v(TPIN) at=1.2m
meas tran vref_lo min v(VREF) from=200u to=1.4m
meas tran vref_hi max v(VREF) from=200u to=1.4m
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let err = abs(tpin_v - vber_v)*1000
  * from the entry into mode 10 to 200 us after the return to 00, against VREF before
  compose swing values $&vref_lo $&vref_hi
  let bump = vecmax(abs(swing - vref_v))*1000
  echo "tpin_vbe_err_mv = $&err"
  echo "vref_bump_mv = $&bump"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

vref tpin: PTAT node on the test pin, 1 ms after selection, into the tester's load
.include ../ip/vref_top.spice
.include fixture.spice
.param tsw=200u m0n=1

.control
set num_threads=1
save v(VREF) v(TPIN) v(xdut.ptat)
tran 0.5u 1.2m 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
meas tran tpin_v find v(TPIN) at=1.2m
let alive = abs(vref_v/0.75 - 1) lt 0.03 and ptat_v ge 0.1
if alive
  let err = abs(tpin_v - ptat_v)*1000
  echo "tpin_err_mv = $&err"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

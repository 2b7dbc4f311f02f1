vref curvdelta: VREF with the correction on (mode 00) less VREF with it off (mode 11), test pin unloaded
.include ../ip/vref_top.spice
.include fixture.spice
.param tsw=200u m0n=1 m1n=1 rtp=1e12 ctp=1p

.control
set num_threads=1
save v(VREF) v(xdut.ptat)
tran 0.5u 500u 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
meas tran vref_off find v(VREF) at=500u
let alive = abs(vref_v/0.75 - 1) lt 0.03 and ptat_v ge 0.1
if alive
  let lift = (vref_v - vref_off)*1000
  echo "curv_lift_mv = $&lift"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

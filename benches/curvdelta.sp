vref curvdelta: VREF with the correction on (mode 00) less VREF with it off (mode 11), test pin unloaded
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
.param tsw=200u m0n=1 m1n=1 rtp=1e12 ctp=1p

.control
set num_threads=1
save v(VREF) v(xdut.ptat)
tran 0.5u 500u 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
meas tran vref_off find v(VREF) at=500u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let lift = (vref_v - vref_off)*1000
  echo "curv_lift_mv = $&lift"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

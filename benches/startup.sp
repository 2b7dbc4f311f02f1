vref startup: 10 us supply ramp from a dead state, settling into the 0.5% band
.include ../ip/vref_top.spice
.include fixture.spice

.control
set num_threads=1
save v(VREF) v(xdut.ptat)
tran 0.1u 300u 0 0.1u uic
meas tran vref_v find v(VREF) at=300u
meas tran ptat_v find v(xdut.ptat) at=300u
let alive = abs(vref_v/0.75 - 1) lt 0.03 and ptat_v ge 0.1
if alive
  let outside = abs(v(VREF)/vref_v - 1) gt 0.005
  let last = vecmax(time*outside)
  let settle = (last - 10u)*1e6
  if settle lt 0
    let settle = 0
  end
  echo "settle_us = $&settle"
  echo "ptat_v = $&ptat_v"
else
  echo "no figure: the reference did not start (VREF $&vref_v V, PTAT $&ptat_v V after 300 us)"
end
.endc
.end

vref startup: 10 us supply ramp from a dead state, settling into the 0.5% band
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice

.control
set num_threads=1
* the four kicks' drain currents, each positive while it kicks:
* node A (xmka, out of its drain), GP (xmk) and SU (xmk2, into theirs), IB (xmbb, out)
save v(VREF) v(xdut.ptat) @m.xdut.xstart.xmka.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmk2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmbb.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 300u 0 0.1u uic
meas tran vref_v find v(VREF) at=300u
meas tran ptat_v find v(xdut.ptat) at=300u
meas tran kick_a find @m.xdut.xstart.xmka.msky130_fd_pr__pfet_01v8[id] at=300u
meas tran kick_gp find @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran kick_su find @m.xdut.xstart.xmk2.msky130_fd_pr__nfet_01v8[id] at=300u
meas tran kick_ib find @m.xdut.xstart.xmbb.msky130_fd_pr__pfet_01v8[id] at=300u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let outside = abs(v(VREF)/vref_v - 1) gt 0.005
  let last = vecmax(time*outside)
  let settle = (last - 10u)*1e6
  if settle lt 0
    let settle = 0
  end
  echo "settle_us = $&settle"
  echo "ptat_v = $&ptat_v"
  let kick_a_na = kick_a*1e9
  let kick_gp_na = kick_gp*1e9
  let kick_su_na = kick_su*1e9
  let kick_ib_na = kick_ib*1e9
  echo "kick_a_na = $&kick_a_na"
  echo "kick_gp_na = $&kick_gp_na"
  echo "kick_su_na = $&kick_su_na"
  echo "kick_ib_na = $&kick_ib_na"
  * the largest of the four
  let kick_na = max(max(kick_a_na, kick_gp_na), max(kick_su_na, kick_ib_na))
  echo "kick_na = $&kick_na"
else
  echo "no figure: the reference did not start (VREF $&vref_v V, PTAT $&ptat_v V after 300 us)"
end
.endc
.end

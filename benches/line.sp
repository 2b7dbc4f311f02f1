vref line: VREF at supply plateaus of 1.62, 1.71, 1.80, 1.89 and 1.98 V
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
* the corner's supply is offset to each plateau; 150 us a plateau
.param tl=150u dl0={1.62-vdd} dl1={1.71-vdd} dl2={1.80-vdd} dl3={1.89-vdd} dl4={1.98-vdd}

.options reltol=1e-5
.control
set num_threads=1
save v(VREF) v(xdut.ptat) v(VDD)
tran 0.5u 750u 0 0.2u uic
meas tran v0 find v(VREF) at=145u
meas tran v1 find v(VREF) at=295u
meas tran v2 find v(VREF) at=445u
meas tran v3 find v(VREF) at=595u
meas tran v4 find v(VREF) at=745u
meas tran s0 find v(VDD) at=145u
meas tran s4 find v(VDD) at=745u
meas tran ptat_v find v(xdut.ptat) at=145u
compose plateaus values $&v0 $&v1 $&v2 $&v3 $&v4
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vecmin(plateaus) ge 0.6 and vecmax(plateaus) le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  let span = (vecmax(plateaus) - vecmin(plateaus))*1000
  echo "line_mv = $&span"
  echo "supply_lo_v = $&s0"
  echo "supply_hi_v = $&s4"
else
  echo "no figure: the reference is not running at every plateau (VREF $&v0 to $&v4 V, PTAT $&ptat_v V)"
end
.endc
.end

vref mode11: entering mode 11 from the running state with the test pin at 0 V, settling of TPIN and VREF
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
* the transient starts from the operating point in mode 00 (sources at their final
* values, TPIN at 0 V through the tester's 100 Mohm); mode 11 from tsw
.param vstart={vdd} tsw=20u m0n=1 m1n=1

.control
set num_threads=1
* a plain solve first, then a ramped transient; the guard below rejects a false state
optran 1 1 1 200n 300u 10u
save v(VREF) v(TPIN) v(xdut.ptat)
tran 0.2u 520u 0 0.5u
meas tran vref_v find v(VREF) at=19u
meas tran ptat_v find v(xdut.ptat) at=19u
meas tran tpin_pre find v(TPIN) at=19u
meas tran vref_fin find v(VREF) at=520u
meas tran tpin_fin find v(TPIN) at=520u
* the last 100 us must already be flat to a tenth of the 0.01% band
meas tran vref_420 find v(VREF) at=420u
meas tran tpin_420 find v(TPIN) at=420u
meas tran vref_dip min v(VREF) from=20u to=520u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6 and abs(tpin_pre) lt 0.01
let flat = abs(vref_fin - vref_420) lt 1e-5*vref_fin and abs(tpin_fin - tpin_420) lt 1e-5*tpin_fin
if alive
  if flat
    * settling: the last sample outside 0.01% of the final value, from the mode's edge
    let vout = abs(v(VREF) - vref_fin) gt 1e-4*vref_fin
    let tout = abs(v(TPIN) - tpin_fin) gt 1e-4*tpin_fin
    let vref_settle = (vecmax(time*vout) - 20u)*1e6
    let tpin_settle = (vecmax(time*tout) - 20u)*1e6
    let dip = (vref_v - vref_dip)*1000
    echo "tpin_settle_us = $&tpin_settle"
    echo "vref_settle_us = $&vref_settle"
    echo "vref_dip_mv = $&dip"
    echo "tpin_final_v = $&tpin_fin"
    echo "vref_final_v = $&vref_fin"
  else
    echo "no figure: TPIN or VREF still moves in the last 100 us (VREF $&vref_420 to $&vref_fin V, TPIN $&tpin_420 to $&tpin_fin V)"
  end
else
  echo "no figure: the reference is not running in mode 00 or TPIN is not at 0 V (VREF $&vref_v V, PTAT $&ptat_v V, TPIN $&tpin_pre V)"
end
.endc
.end

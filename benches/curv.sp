* vref_curv: ptat cell start, hot-end lift into the reference node, supply current
.include ../ip/vref_curv.spice

vdd vdd 0 {vdd}
ven enr 0 {vdd}
ren enr en 1k

* reference node as in the core: a mirror leg into r3 with 10 pF
iref 0 vref 2.38u
xr3a vref r3a 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3b r3a r3b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3c r3b r3c 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3d r3c r3d 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3e r3d r3e 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3f r3e r3f 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3g r3f r3g 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3h r3g r3h 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
xr3i r3h 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=23.78
cref vref 0 10p

xdut vdd 0 vref ptat en su psns vref_curv

* start-up as the start-up block does it: sink 0.5 uA from su until psns nears a running vbe
bkick su 0 i = 0.5u/(1+exp((v(psns)-0.45)/0.005))

* dead state: mirror gate line high, cell nodes low
.ic v(su)={vdd} v(psns)=0 v(ptat)=0 v(xdut.lg)={vdd} v(xdut.dnl)={vdd} v(vref)=0

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
save v(vref) v(ptat) v(psns) i(vdd)
* correction on
tran 20u 30m 0 20u uic
let vref_on = -1
let ptat_end = -1
let idd_end = 1
meas tran vref_on find v(vref) at=30m
meas tran ptat_end find v(ptat) at=30m
meas tran idd_end avg i(vdd) from=29m to=30m
set von = $&vref_on
set vptat = $&ptat_end
set idd = $&idd_end
* correction off
alter ven dc=0
tran 20u 30m 0 20u uic
let vref_off = -1
meas tran vref_off find v(vref) at=30m
if $vptat > -1
  echo "ptat_v = $vptat"
end
if $von > 0
  if vref_off > 0
    let inl_mv = ($von - vref_off)*1000
    echo "curv_inl_mv = $&inl_mv"
  end
end
if $idd < 1
  let idd_ua = -($idd)*1e6
  echo "curv_idd_ua = $&idd_ua"
end
.endc
.end

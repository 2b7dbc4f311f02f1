vref psrr: 10 kHz supply ripple to VREF, from a transient
.include ../ip/vref_top.spice
.include ../ip/vref_core.spice
.include fixture.spice
* 20 mV of ripple from 200 us; the last three periods are analysed
.param ripple=20m tripple=200u

.options reltol=1e-5
.control
set num_threads=1
save v(VREF) v(xdut.ptat) v(vsupr) v(vsup)
tran 0.2u 700u 0 0.2u uic
meas tran vref_v find v(VREF) at=195u
meas tran ptat_v find v(xdut.ptat) at=195u
* running at any code and sample; dead 0 V, false window 0.06 V, false resistor 1.3 to 1.6 V
let alive = vref_v ge 0.6 and vref_v le 0.9 and ptat_v ge 0.1 and ptat_v le 0.6
if alive
  linearize v(VREF) v(vsupr) v(vsup)
  let first = 400u/0.2u
  let count = length(time) - first
  let t = time[first,length(time)-1]
  let out = v(VREF)[first,length(time)-1]
  let in = v(vsupr)[first,length(time)-1] - v(vsup)[first,length(time)-1]
  let w = 2*pi*10k*t
  let out_re = 2*mean((out - mean(out))*cos(w))
  let out_im = 2*mean((out - mean(out))*sin(w))
  let in_re = 2*mean(in*cos(w))
  let in_im = 2*mean(in*sin(w))
  let psrr = 10*log10((in_re^2 + in_im^2)/(out_re^2 + out_im^2))
  echo "psrr_db = $&psrr"
else
  echo "no figure: the reference is not running (VREF $&vref_v V, PTAT $&ptat_v V)"
end
.endc
.end

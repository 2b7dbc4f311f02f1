vref_bjt: delta vbe of the 1:8 array at equal emitter currents, replica against q1
.include ../ip/vref_bjt.spice

* equal currents, as the core's mirror gives them
iea 0 ea 2.4u
ieb 0 eb 2.4u
ier 0 er 2.4u

xdut ea eb er 0 vref_bjt

* absolute temperature for vt
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.control
set num_threads=1
save ea eb er tk
op
let vt = 1.380649e-23*v(tk)/1.602176634e-19
let lo = v(ea)
if v(eb) lt lo
  let lo = v(eb)
end
if v(er) lt lo
  let lo = v(er)
end
let hi = v(ea)
if v(eb) gt hi
  let hi = v(eb)
end
if v(er) gt hi
  let hi = v(er)
end
echo "vbe_a_v = $&v(ea)"
if lo lt 0.3 or hi gt 1.0
  echo "no figure: an emitter outside 0.3 to 1.0 V, the array is dead or shorted"
else
  let dvbe_err = 100*((v(ea)-v(eb))/(vt*ln(8))-1)
  let replica = 1000*(v(er)-v(ea))
  echo "dvbe_err_pct = $&dvbe_err"
  echo "replica_mv = $&replica"
end
.endc
.end

core resistor array alone: tap ratios of both r2 chains, r3 against r2
.include ../ip/vref_res.spice

* ideal drives, taps open
vsa va 0 0.7
vsb vb 0 0.7
vsr1e r1e 0 0
vsr3e r3e 0 0
vsref vref 0 0.75

xres va ta vb tb r1e vref r3e 0 vref_res

.control
set num_threads=1
save ta tb va vb vsa#branch vsref#branch
op
* currents into the array
let ia = -i(vsa)
let iref = -i(vsref)
set sane = 1
if ia < 1e-7
  set sane = 0
end
if ia > 1e-4
  set sane = 0
end
if iref < 1e-7
  set sane = 0
end
if iref > 1e-4
  set sane = 0
end
if $sane = 1
  let tap_a = v(ta)/v(va)
  let tap_b = v(tb)/v(vb)
  let tap_match_pct = (tap_a/tap_b-1)*100
  let r3_r2_ratio = (0.75/iref)/(0.7/ia)
  echo "tap_a = $&tap_a"
  echo "tap_b = $&tap_b"
  echo "tap_match_pct = $&tap_match_pct"
  echo "r3_r2_ratio = $&r3_r2_ratio"
else
  echo "no figure: array current out of range, ia = $&ia, iref = $&iref"
end
.endc
.end

core resistor array alone: tap ratios of both r2 chains, r3 against r2, the legs' degeneration
.include ../ip/vref_res.spice

* ideal drives, taps open
vsa va 0 0.7
vsb vb 0 0.7
vsr1e r1e 0 0
vsref vref 0 0.75
vsdd vdd 0 0.3
vsua ua 0 0
vsub ub 0 0
vsuo uo 0 0

xres va ta vb tb r1e vref vdd ua ub uo 0 vref_res

.control
set num_threads=1
save ta tb va vb vsa#branch vsref#branch vsua#branch vsub#branch vsuo#branch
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
  let ideg = (i(vsua) + i(vsub) + i(vsuo))/3
  let deg_match_pct = 100*abs((i(vsua) - ideg)/ideg)
  let deg_b = 100*abs((i(vsub) - ideg)/ideg)
  let deg_o = 100*abs((i(vsuo) - ideg)/ideg)
  if deg_b > deg_match_pct
    let deg_match_pct = deg_b
  end
  if deg_o > deg_match_pct
    let deg_match_pct = deg_o
  end
  echo "tap_a = $&tap_a"
  echo "tap_b = $&tap_b"
  echo "tap_match_pct = $&tap_match_pct"
  echo "r3_r2_ratio = $&r3_r2_ratio"
  echo "deg_match_pct = $&deg_match_pct"
else
  echo "no figure: array current out of range, ia = $&ia, iref = $&iref"
end
.endc
.end

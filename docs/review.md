# Design review table

The plan was reviewed three times, and the first whole circuit once. Each finding below names the test or run that covers it in this project, its result and where the result is recorded. "signoff run" means the project's whole sign-off run of commit 6214308 (`make signoff`: `signoff run signoff/vref.toml` and `signoff run signoff/vref_layout.toml`, run by `.ci/run` on a clean clone), whose figures land in `build/signoff/vref/report.json` and `build/signoff/vref_layout/report.json`. In that run the drawn leaves (vref_bjt, vref_res, vref_pair) are simulated from their extraction and every other leaf from its schematic; the README's Results table gives each figure. The runs outside CI (make targets) name their own commit and say whether they simulate the schematics. A figure marked "patched R" comes from a command bench that restores res_xhigh_po's body temperature coefficient (see the README, Simulation models). Rows of the first and second reviews that the circuit changes of commit a09ca7c moved carry the new figures; where a result still quotes the first circuit, it says so.

## First review (findings DR1 to DR10)

| finding | severity | fix in the circuit | test or run | result | recorded |
|---|---|---|---|---|---|
| DR1 input-pair offset budget 3x too small | high | pair of 8 + 8 pfet_01v8_lvt units, 4,800 µm² a side; the mirror legs that dominated the first circuit's spread are now degenerated (see RV5) and R2 has four times its area | `trim` over 30 fixed-seed samples (rows spread_untrimmed, spread_trimmed); `make sensitivity-op`, the untrimmed error with mismatch in one group of devices at a time | met: mean ± 3σ -1.33 to +1.15% (σ 0.41%) untrimmed and every sample within -0.050 to +0.077% after trim (see the README's Results). The sensitivity run is tabled below (Mismatch sensitivity) | signoff run, this table |
| DR2 unfolded first stage breaks line, PSRR and hot operation | high | folded first stage with VDD-referenced cascoded PMOS loads, PMOS common-source second stage | `amp` deck at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C (rows amp_gain, amp_supply, pair_vsd); `line` and `psrr` rows at the same nine points | met at all nine points: gain 140.0 dB or more, supply sensitivity 1.56 µV at most, pair VSD 0.239 V or more (signoff run of 6214308); line 0.239 mV at most and PSRR 49.0 dB or more (signoff sim on commit 61cb898, see the README) | signoff run |
| DR3 R1's trim switches nearly off at slow_cold | high | switched shunts: each segment of R1 is shunted by an xhigh_po resistor in series with an lvt transmission gate whose bodies sit on the rails. The shortest shunt resistor is about 23x the gate's on-resistance at slow_cold, -40 °C, 1.62 V (a hand calculation), which is less than the 100x the finding asked, so the step rows decide | `codes` bench: all 32 codes at each corner's own temperature (stretch rows trim_step_max, trim_span_down, trim_span_up, gating row trim_step_min) and at 27 °C at slow_cold and fast_hot (the _at_trim rows); `make dr3`: `tc` at codes 0, 15, 16 and 31 with no trim, and all codes at slow_cold at 27 and 125 °C | monotonic everywhere; every gating row met in the signoff run. `make dr3` on the circuits between commits 2e080b5 and 35f6fdd (the runs overlapped edits of vref_amp and vref_start that were reverted, so these figures are indicative and are to be run again; patched R): box TC at tt 70.5, 10.5, 8.7 and 64.8 ppm/°C at codes 0, 15, 16 and 31 (a far code leaves a straight slope, as expected); codes at slow_cold, 27 °C: steps 0.117 to 0.143%, span -2.00 / +2.06%; at 125 °C: steps 0.154 to 0.188% (the stretch row trim_step_max, 0.18%, is exceeded where no trim is made), span -2.65 / +2.73%. The fixed-code `tc` at slow_cold needed a 200 µs power-up, which the command benches now use (see the design failures) | this table, signoff run |
| DR4 start-up releases inside the Banba false window | high | the start-up compares node A with its own PNP at about 1/10 of Q1's current and releases only above it; the PTAT cell's kick compares the cell's emitter (PSNS) with the same PNP; a bias precharge brings the amplifier up while the degenerated legs start | `startup` from the dead state at all nine points (rows settle, start_ptat, start_ptat_max, kick_off); planted fault startup_kick_cut; `make review-startup`: 30 fixed seeds at ff, 1.98 V, -40 °C, at slow_cold and at fast_hot (schematics) | met at all nine points in the signoff run; the fault fails settle. `make review-startup` on the circuit of commit 35f6fdd, which commit 6214308 keeps (schematics): settle 33.8 to 72.4 µs over the 90 samples, none over 100 µs | signoff run, this table |
| DR5 mode 10 can knock the core into its false state | high | TPIN reads VBER, a replica leg with its own PNP and R2 copy; node A goes only to the start-up | `tpinvbe` bench: 00 to 10 to 00 with TPIN starting at 0 V, at all nine points (rows tpin_vbe, mode10_recover) | met at all nine points: VREF never leaves its 0.5% band when TPIN returns from mode 10 to 00 from 0 V | signoff run |
| DR6 benches would pass on a dead circuit | high | every whole-circuit bench prints VREF and PTAT and withholds its figure unless VREF lies between 0.6 and 0.9 V and PTAT between 0.1 and 0.6 V: a dead core sits near 0 V, the Banba false window near 0.06 V, the kit resistor's false solutions at 1.3 to 1.6 V, and a live die at any code and sample well inside | planted fault startup_kick_cut (fails spec:settle); tests/test_topbench.py holds the command benches' band on both sides of each edge | met: the fault is caught | signoff run |
| DR7 the trim row measured a VREF production can't trim | high | the `trim` bench trims as production does: TPIN in mode 11 into 100 MΩ ∥ 50 pF, aim 0.750 V × (1 − R3/100 MΩ), then scores VREF in mode 00 | `trim` at every corner (row function) and over 30 samples (spread_trimmed) | met at every corner, -0.048 to +0.083% after trim (signoff run of 6214308); spread_trimmed met, -0.050 to +0.077% over the 30 samples (signoff sim on commit 61cb898) | signoff run |
| DR8 the phase-margin rule could not reach 55° | medium | capacitor across each R2A (compensated taps, 14.5 pF MIM), cascoded mirror, Miller compensation of 4 pF with a 400 kΩ nulling resistor | `loop` (Tian's probe at the amplifier's output) at all nine points (row phase_margin) | met: 64.7° or more at the nine points (see the README and PR3) | signoff run |
| DR9 the TC split was optimistic | medium | knee set by 1.5 V_PTAT against a matched replica device whose gate is the PTAT cell's own VBE, so the threshold cancels; MC starves the branch when cold | `tc` at every corner (row tc); `curvdelta` at 125 °C and 27 °C at every corner (rows curv_lift_hot, curv_lift_trim); `make review-curv`: MNL's threshold moved by ±3σ (±4.09 mV) in a copy of the netlist | met in the signoff run. `make review-curv` on the circuit of commit 6214308 (schematics, patched R for tc), MNL at +3σ / nominal / -3σ: lift at 125 °C 4.084 / 4.143 / 4.202 mV, at 27 °C 0.012 / 0.013 / 0.015 mV; tc at ±3σ 10.79 / 10.19 ppm/°C (10.50 nominal in the signoff run) | signoff run, this table |
| DR10 test-mux switches in the dead zone; kit's resistor TC misquoted | medium | lvt and isolated-body switches, T-switch for VREF with a long TPIN-side device; the kit's body tc1 of -2.47e-3/K is restored in the command benches | `mux` deck at every corner and temperature (rows mux_ron_ptat, mux_ron_vber, mux_ron_vref, mux_leak, mux_decode) | met in the signoff run | signoff run |

## Second review (cases 1 to 4)

| case | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| 1 dropping the resistors' temperature coefficient hides drift in VREF | high | `scripts/xhigh_tc.py` writes the kit's res_xhigh_po with tc1 and tc2 applied to the body through temper; R1 and the knee were balanced with it | `tc` and `trim` command benches load the patched model (row tc) | met (patched R), 10.4 to 10.6 ppm/°C in the signoff run of 6214308. The plain decks run through signoff keep the kit's model as ngspice reads it, because signoff loads the kit's models ahead of the project's: listed in signoff/pending with reason 'tool:' | signoff run, signoff/pending |
| 2 every row passes with the correction dead or its disable stuck | high | none needed in the circuit | `curvdelta` bench: VREF in mode 00 less VREF in mode 11, TPIN unloaded; rows curv_lift_hot (2.5 to 5.0 mV at 125 °C) and curv_lift_trim (±0.1 mV at 27 °C) at every corner | met: 4.07 to 4.19 mV at 125 °C and 0.009 to 0.020 mV at 27 °C (signoff run of 6214308) | signoff run |
| 3 start-up could only sense VBER, so mode 10 would fire it | high | vref_core brings node A out on its port VBE and vref_curv brings out PSNS; both go to vref_start only, and VBER goes to the test mux only | `tpinvbe` (mode 00 to 10 to 00 with TPIN at 0 V) | met: VREF stays within its 0.5% band at all nine points | signoff run |
| 4 no bench reads the base-emitter node on the test pin | medium | none needed in the circuit | `tpinvbe` at every corner and -40, 27, 125 °C (row tpin_vbe: TPIN against the unloaded replica within 1 mV after 1 ms) | met: 0.15 to 0.46 mV at all nine points (signoff run of 6214308) | signoff run |

## Review of the first whole circuit (RV1 to RV5) and of the revised plan (PR1 to PR5)

| finding | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| RV1 the start-up comparator may stay on when fast and cold | high | none needed so far: the comparator's margin was kept | `make review-startup`: `startup` over the 30 locked seeds at ff, 1.98 V, -40 °C, at slow_cold and at fast_hot, printing the kick into node A 300 µs after the ramp (kick_na, device current of xmka); row kick_off (≤ 1 nA) at all nine points in CI | the kick is off in all 90 samples: 2.7e-13 to 5.4e-13 nA at ff, 1.98 V, -40 °C, 3.6e-5 nA at most anywhere (circuit of commit 35f6fdd, schematics) | this table, signoff run |
| RV2 the knee's spread comes from the PTAT cell | medium | not fixed: see signoff/pending (rv2_ptat_cell) | `make review-curv`: `curvdelta` with mismatch in vref_curv only over the 30 locked seeds at tt (schematics) | on the circuit of commit 6214308 the lift at 125 °C has σ 0.55 mV (2.94 to 5.59 mV, nominal 4.14 mV; 2 of 30 samples above 5.0 mV, which the run's own rows flag, so `make review-curv` ends with a failure), about 4 ppm/°C of TC, above the 2 ppm/°C at which the finding asks for a resize. MNL at ±3σ moves the lift by ±0.06 mV only, which confirms the finding | this table, signoff/pending |
| RV3 plain decks accept a false-high PTAT node | high | every deck and the command benches withhold their figure unless PTAT lies between 0.1 and 0.6 V | the guard in every deck; row start_ptat_max (startup.ptat_v ≤ 0.6 V) at all nine points | met in the signoff run (0.451 V at most). Note that a deck's `meas` lines print ptat_v before its guard, so start_ptat gets a value from a withheld run too; it still fails that row when the cell is dead or false-high | signoff run |
| RV4 the records do not match the netlist | medium | the design failures now say what the netlist held (R3/R2 was 0.625 by drawn length until the array was drawn, 0.6263 since); the mismatch split is the project's own sensitivity target on the locked seeds | `make sensitivity-op` (below) | recorded below, commit 6214308 | this table, docs/failures.md |
| RV5 a single PTAT trim turns every other error into slope | high | mirror legs of 800 µm² over about 0.3 V of xhigh_po degeneration, so a leg's error follows a resistor ratio; R2 and the degeneration resistors at four times one string's area | stretch row tc_mismatch (30 samples after each sample's trim) | see the README's Results (tc_mismatch); the TC part of the sensitivity target has not been run (signoff/pending) | signoff run, signoff/pending |
| PR1 the TC budget under mismatch did not close | medium | the budget's split as in RV5 | sensitivity target | the untrimmed part is below; the TC part is listed in signoff/pending | this table, signoff/pending |
| PR2 R2 needs far more area than planned | medium | R2 of each node is two parallel strings of sixteen 5.73 µm × 184 µm units, four times one string's area (about 67,000 µm² for both nodes) | sensitivity target, group taps | σ 0.11% of VREF from the taps (below) | this table |
| PR3 the larger pair and R2 break the phase margin | medium | Miller 4 pF with a 400 kΩ nulling resistor (zero near 100 kHz); R2's and the degeneration's poly capacitance taken into the loop | `loop` at every corner and temperature on the extraction; a pair of twice the area (9,600 µm² a side with 29 pF tap capacitors) was tried on the schematic and not taken: PSRR fell to 42.6 dB at slow_cold, -40 °C and settling to 100.5 µs | met in the signoff run | signoff run, this table |
| PR4 the kit's PNP cell fails DRC at its own pitch | medium | a pitch of 6.44 µm, where the collector rings merge; 6.71 µm is clean in Magic but fails KLayout's psdm.1 at 72 places; base and collector strapped on li1 and met1; the cell's own labels deleted after copying | DRC and LVS of vref_bjt (`signoff run signoff/vref_layout.toml`) | DRC clean in both decks, LVS matched | signoff run |
| PR5 CI has no time left for the layout | medium | `tc` searches a 15 °C grid and refines each extremum on the 5 °C grid (vref/tempsearch.py), 17 to 19 points instead of 35; the layout fault is a missing emitter via on one Q2 unit, which changes the device count in LVS | `make tc-grid-check`: search and full grid on one circuit in one session; CI time on a clean clone | identical box figures at tt, slow_cold and fast_hot (7.07564, 8.89176, 6.55303 ppm/°C, 0 µV at every shared point) on the circuits between commits a09ca7c and 2e080b5, with a 200 µs power-up at slow_cold; to be run again on today's circuit. The fault bjt_missing_via fails lvs. CI on a clean clone took 71.7 minutes on 8 cores (commit 57a6c47, with the model, register and flow benches), far above the 30 minutes aimed at: the extracted resistor array multiplies the behavioural resistor model's instances, and the command benches power up for 200 µs (signoff/pending, ci_time) | this table, signoff run |

## Planted faults

Each is a patch that signoff applies to a copy of the tree; the first lines of each patch say that it is a deliberate test bug.

| fault | slip | row that catches it | result | recorded |
|---|---|---|---|---|
| startup_kick_cut (`signoff/vref.toml`) | both kick devices of vref_start drive dangling nets instead of GP and node A | settle (`startup`) | caught | signoff run |
| bjt_missing_via (`signoff/vref_layout.toml`) | one Q2 emitter of the drawn PNP array without its via | lvs | caught | signoff run |
| curv_r5_half (`signoff/vref.toml`) | the correction's resistor R5 drawn as one of its two series units | curv_lift_hot (`curvdelta`, 125 °C) | caught: the lift is 6.39 to 6.54 mV at the three corners against 2.5 to 5.0 mV (`signoff sim` on a patched copy, commit after 652903a). The model bench on the same copy (tt) fits the correction's slope ginl at 3.56e-7 A/V against 2.13e-7 A/V for the circuit as drawn | signoff run, this table |
| ctrl_reset_code (`signoff/vref.toml`) | the register resets the trim code to 15 instead of 16 | logic_bench (`logic`) | caught: 51 failures (Icarus, patched copy) | signoff run |

## Mismatch sensitivity

`make sensitivity-op` on commit 6214308 (the degeneration resistors then sat in the drawn array, which does not change a schematic run): the op bench (VREF at mid code, tt, 27 °C, 200 µs after the supply ramp) over the 30 locked seeds, with mismatch in one group of devices at a time and the schematics of every leaf. The groups are the matched mirror legs with their cascodes and degeneration resistors (legs), R2 of both nodes (taps), the input pair, the rest of the amplifier, the curvature generator, and every other device (rest). One sample of the legs group stopped on a too-small timestep 26.6 µs into the power-up and is left out, as the script reports.

| group | devices with mismatch | samples | mean | σ of VREF's error | lowest | highest |
|---|---|---|---|---|---|---|
| legs | 30 | 29 | +0.121% | 0.153% | -0.250% | +0.435% |
| taps | 64 | 30 | +0.172% | 0.112% | -0.064% | +0.420% |
| pair | 16 | 30 | +0.132% | 0.318% | -0.563% | +0.871% |
| rest of the amplifier | 50 | 30 | +0.159% | 0.110% | -0.061% | +0.405% |
| curvature generator | 77 | 30 | +0.138% | 0.006% | +0.133% | +0.157% |
| rest | 128 | 30 | +0.149% | 0.138% | -0.146% | +0.354% |
| all | all | 30 | +0.135% | 0.351% | -0.794% | +0.794% |

The draws of a seed depend on the order of the devices in the netlist, so a group's σ moves between runs by about the 13% standard error of a 30-sample σ and more: the same target on an intermediate circuit between commits a09ca7c and 2e080b5, whose devices were ordered differently, gave the pair 0.209% and the taps 0.136%. The circuit before the mirror was degenerated (the circuit of commit bc79568) gave legs 1.08%, taps 0.29%, pair 0.22%, rest of the amplifier 0.13%, rest 0.12%, all 1.20%.

## Crossings

`make review-crossings` on the circuit of commit 35f6fdd (schematics): amp, curv, mux, startup, op and loop at ss with 1.98 V and at ff with 1.62 V, each at -40 and 125 °C, with the resistors and capacitors at the corner opposite to the transistors'. Every row that holds at every corner is met there, and no run was voided: settle 54.7 µs at most (ff, 1.62 V, -40 °C), PTAT 0.268 to 0.451 V, kick 2.7e-5 nA at most, phase margin 64.4° at least (ss, 1.98 V, 125 °C), amplifier gain 138.7 dB and supply sensitivity 1.56 µV, pair VSD 0.242 V at least, amplifier current 5.19 µA at most, mux on-resistance 8.42 kΩ at most, VREF leakage 0.066 nA at most, no decode error. Two rows that hold at tt only were not judged there: the untrimmed error at mid code reached -0.65% (ss, 1.98 V, 125 °C), which the trim takes up, and the curvature generator drew 6.06 µA at ss, 1.98 V, 125 °C against its 4 µA share of the budget at tt.

# Design review table

The plan was reviewed three times, the first whole circuit once, and the drawn core with the model once. Each finding below names the test or run that covers it in this project, its result and where the result is recorded. "signoff run" means the project's whole sign-off run where a row names no other (commit ccfdc26 for the findings DC1 to DC9, commit 6214308 for the earlier rows that quote no commit) (`make signoff`: `signoff run signoff/vref.toml` and `signoff run signoff/vref_layout.toml`, run by `.ci/run` on a clean clone), whose figures land in `build/signoff/vref/report.json` and `build/signoff/vref_layout/report.json`. In that run the drawn leaves (vref_bjt, vref_res, vref_pair) are simulated from their extraction and every other leaf from its schematic; the README's Results table gives each figure. The runs outside CI (make targets) name their own commit and say whether they simulate the schematics. A figure marked "patched R" comes from a command bench that restores res_xhigh_po's body temperature coefficient (see the README, Simulation models). Rows of the first and second reviews that the circuit changes of commit a09ca7c moved carry the new figures; where a result still quotes the first circuit, it says so.

## First review (findings DR1 to DR10)

| finding | severity | fix in the circuit | test or run | result | recorded |
|---|---|---|---|---|---|
| DR1 input-pair offset budget 3x too small | high | pair of 8 + 8 pfet_01v8_lvt units, 4,800 µm² a side; the mirror legs that dominated the first circuit's spread are now degenerated (see RV5) and R2 has four times its area | `trim` over 30 fixed-seed samples (rows spread_untrimmed, spread_trimmed); `make sensitivity-op`, the untrimmed error with mismatch in one group of devices at a time | met: mean ± 3σ -1.33 to +1.15% (σ 0.41%) untrimmed and every sample within -0.050 to +0.077% after trim (see the README's Results). The sensitivity run is tabled below (Mismatch sensitivity) | signoff run, this table |
| DR2 unfolded first stage breaks line, PSRR and hot operation | high | folded first stage with VDD-referenced cascoded PMOS loads, PMOS common-source second stage | `amp` deck at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C (rows amp_gain, amp_supply, pair_vsd); `line` and `psrr` rows at the same nine points | met at all nine points: gain 140.0 dB or more, supply sensitivity 1.56 µV at most, pair VSD 0.239 V or more (signoff run of 6214308); line 0.239 mV at most and PSRR 49.0 dB or more (signoff sim on commit 61cb898, see the README) | signoff run |
| DR3 R1's trim switches nearly off at slow_cold | high | switched shunts: each segment of R1 is shunted by an xhigh_po resistor in series with an lvt transmission gate whose bodies sit on the rails. The shortest shunt resistor is about 23x the gate's on-resistance at slow_cold, -40 °C, 1.62 V (a hand calculation), which is less than the 100x the finding asked, so the step rows decide | `codes` bench: all 32 codes at each corner's own temperature (stretch rows trim_step_max, trim_span_down, trim_span_up, gating row trim_step_min) and at 27 °C at slow_cold and fast_hot (the _at_trim rows); `make dr3`: `tc` at codes 0, 15, 16 and 31 with no trim, and all codes at slow_cold at 27 and 125 °C | monotonic everywhere; every gating row met in the signoff run. `make dr3` on commit e572d42 (drawn leaves extracted, patched R, every reading after the first an operating point): box TC without a trim at codes 0, 15, 16 and 31: 70.9, 10.7, 8.95 and 64.4 ppm/°C at tt, 69.6, 10.8, 9.09 and 65.8 at slow_cold, 72.1, 10.7, 8.89 and 63.6 at fast_hot (a far code leaves a straight slope, as expected); codes at slow_cold, 27 °C: steps 0.117 to 0.143%, span -2.00 / +2.06%; at 125 °C: steps 0.154 to 0.188%, span -2.65 / +2.72% (at 125 °C, where no trim is made, the steps exceed the stretch row trim_step_max's 0.18%, and `signoff sim` ends non-zero on it, so `make dr3` does too) | this table, signoff run |
| DR4 start-up releases inside the Banba false window | high | the start-up compares node A with its own PNP at a quarter of the start-up's bias (1/38 of Q1's current at tt, 1/29 at ff, 1.98 V, -40 °C, 1/61 at ss, 1.62 V, -40 °C) and releases only above it; the PTAT cell's kick compares the cell's emitter (PSNS) with the same PNP; a bias precharge brings the amplifier up while the degenerated legs start, and the amplifier's wake-up holds X off the folded stage until its input pair and loads conduct, so the core is not pushed back once the kick has released | `startup` from the dead state at all nine points (rows settle, start_ptat, start_ptat_max, kick_off); planted fault startup_compare_swapped; `make review-startup`: 30 fixed seeds at ff, 1.98 V, -40 °C, at slow_cold and at fast_hot (schematics) | settle 23.5 to 41.8 µs at the nine points (`signoff sim` of startup, commit e572d42, drawn leaves extracted), against 40.6 to 73.6 µs before the wake-up; the fault leaves the kick on in the running state and every run outside its window, so settle is not measured. With both kicks cut the core now starts through the wake-up hold at all nine points, so the earlier fault of that name was replaced. `make review-startup` on commit e572d42 (schematics): settle 24.2 to 43.5 µs over the 90 samples (25.6 to 26.8 at ff, 1.98 V, -40 °C; 39.0 to 43.5 at slow_cold; 24.2 to 27.1 at fast_hot), none over 60 µs; on the circuit of commit 35f6fdd, before the wake-up, 33.8 to 72.4 µs | signoff run, this table |
| DR5 mode 10 can knock the core into its false state | high | TPIN reads VBER, a replica leg with its own PNP and R2 copy; node A goes only to the start-up | `tpinvbe` bench: 00 to 10 to 00 with TPIN starting at 0 V, at all nine points (rows tpin_vbe, mode10_recover) | met at all nine points: VREF never leaves its 0.5% band when TPIN returns from mode 10 to 00 from 0 V | signoff run |
| DR6 benches would pass on a dead circuit | high | every whole-circuit bench prints VREF and PTAT and withholds its figure unless VREF lies between 0.6 and 0.9 V and PTAT between 0.1 and 0.6 V: a dead core sits near 0 V, the Banba false window near 0.06 V, the kit resistor's false solutions at 1.3 to 1.6 V, and a live die at any code and sample well inside | planted fault startup_compare_swapped (fails spec:settle: VREF 0.94 to 1.09 V with the kick left on, outside the window); tests/test_topbench.py holds the command benches' band on both sides of each edge, and the operating points that the command benches take are held to the same band, with a power-up in place of any outside it | met: the fault is caught | signoff run |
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
| RV1 the start-up comparator may stay on when fast and cold | high | none at the time: the comparator's margin was kept; the later review found it 2 to 3 σ and the comparators were resized (DC2 below) | `make review-startup`: `startup` over the 30 locked seeds at ff, 1.98 V, -40 °C, at slow_cold and at fast_hot, printing the kick into node A 300 µs after the ramp (kick_na, device current of xmka); row kick_off (≤ 1 nA) at all nine points in CI | the kick is off in all 90 samples: 1.8e-13 to 5.3e-13 nA at ff, 1.98 V, -40 °C, 3.5e-5 nA at most anywhere (commit e572d42, schematics; 3.6e-5 nA at most on the circuit of commit 35f6fdd) | this table, signoff run |
| RV2 the knee's spread comes from the PTAT cell | medium | the cell resized (vref_curv): mirror units on SU of two lvt w = 1, l = 20 in series (40 µm², was 16), the forcing amplifier's pair 256 µm² a side (was 64), its loads one mirror unit each, its tail two units (100 nA), R1 and R4 of 4.4 times the unit area at the same resistance; SU carries 2.5 times the gate area (1,360 µm²) | `make review-curv`: `curvdelta` with mismatch in vref_curv only over the 30 locked seeds at tt (schematics), and MNL's threshold at ±3σ | on the resized cell (commit f73f943, schematics): the lift at 125 °C has σ 0.148 mV (3.79 to 4.38 mV, nominal 4.13 mV, none outside the rows' band), about 1.1 ppm/°C of TC, under the 2 ppm/°C at which the finding asks for a resize; before it, on the circuit of commit 6214308, σ 0.55 mV (2.94 to 5.59 mV). MNL at +3σ / -3σ: lift 4.068 / 4.186 mV, tc 11.05 / 10.45 ppm/°C. The price is the PTAT node's settling after power-up, 100 to 123 µs against about 30 µs (a copy of the `startup` deck that follows PTAT; the rows read it at 195 µs or later, see the design failures) | this table |
| RV3 plain decks accept a false-high PTAT node | high | every deck and the command benches withhold their figure unless PTAT lies between 0.1 and 0.6 V | the guard in every deck; row start_ptat_max (startup.ptat_v ≤ 0.6 V) at all nine points | met in the signoff run (0.451 V at most). Note that a deck's `meas` lines print ptat_v before its guard, so start_ptat gets a value from a withheld run too; it still fails that row when the cell is dead or false-high | signoff run |
| RV4 the records do not match the netlist | medium | the design failures now say what the netlist held (R3/R2 was 0.625 by drawn length until the array was drawn, 0.6263 since); the mismatch split is the project's own sensitivity target on the locked seeds | `make sensitivity-op` (below) | recorded below, commit 6214308 | this table, docs/failures.md |
| RV5 a single PTAT trim turns every other error into slope | high | mirror legs of 800 µm² over about 0.3 V of xhigh_po degeneration, so a leg's error follows a resistor ratio; R2 and the degeneration resistors at four times one string's area | stretch row tc_mismatch (30 samples after each sample's trim) | the legs' share of the TC's σ is 2.7 ppm/°C (`make sensitivity`, commit b265739, Mismatch sensitivity below; 2.3 on commit dc24ae4); with every group, 4 of the 30 samples are still above 30 ppm/°C, which design review DC3 takes up | signoff run, this table |
| PR1 the TC budget under mismatch did not close | medium | the budget's split as in RV5 | sensitivity target | σ of the TC after trim 8.6 ppm/°C with every group (`make sensitivity`, commit b265739; 8.4 on commit dc24ae4), under the budget's 9, but 4 of the 30 samples above 30 ppm/°C (DC3, open) | this table |
| PR2 R2 needs far more area than planned | medium | R2 of each node is two parallel strings of sixteen 5.73 µm × 184 µm units, four times one string's area (about 67,000 µm² for both nodes) | sensitivity target, group taps | σ 0.11% of VREF from the taps (below) | this table |
| PR3 the larger pair and R2 break the phase margin | medium | Miller 4 pF with a 400 kΩ nulling resistor (zero near 100 kHz); R2's and the degeneration's poly capacitance taken into the loop | `loop` at every corner and temperature on the extraction; a pair of twice the area (9,600 µm² a side with 29 pF tap capacitors) was tried on the schematic and not taken: PSRR fell to 42.6 dB at slow_cold, -40 °C and settling to 100.5 µs | met in the signoff run | signoff run, this table |
| PR4 the kit's PNP cell fails DRC at its own pitch | medium | a pitch of 6.44 µm, where the collector rings merge; 6.71 µm is clean in Magic but fails KLayout's psdm.1 at 72 places; base and collector strapped on li1 and met1; the cell's own labels deleted after copying | DRC and LVS of vref_bjt (`signoff run signoff/vref_layout.toml`) | DRC clean in both decks, LVS matched | signoff run |
| PR5 CI has no time left for the layout | medium | `tc` searched a 15 °C grid and refined each extremum on the 5 °C grid (vref/tempsearch.py), 17 to 19 points instead of 35, until one DC sweep of temperature replaced the search (DC9); the command benches read every point after a sample's first power-up as an operating point (README, Results); the layout fault is a missing emitter via on one Q2 unit, which changes the device count in LVS | `make tc-grid-check`: search and full grid on one circuit in one session; CI time on a clean clone | identical box figures at tt, slow_cold and fast_hot (10.726, 10.827, 10.684 ppm/°C, 0 µV at every shared point; commit e572d42, drawn leaves extracted; tt and slow_cold ran past their 30-minute time-out beside other runs and were run again alone at those corners). The fault bjt_missing_via fails lvs. CI on a clean clone took 38.4 minutes on 8 cores (commit e572d42), against 71.7 minutes on commit 57a6c47 with every reading a power-up; still above the 30 minutes aimed at (signoff/pending, ci_time) | this table, signoff run |

## Review of the drawn core and the model (DC1 to DC9)

DC3 is repaired in the circuit: an output trim takes the value at 27 °C, the PTAT code is held at the least-TC code, and the PNP array has nine times its units. The model's population, which chose it, reads more optimistic than the transistors (BP3).

| finding | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| DC1 CI fails on a fresh machine: the tests load the plot script, whose modules requirements.txt did not install | high | `requirements.txt` holds every module that the code CI runs imports (numpy, pytest, klayout, matplotlib, Pillow); `make plots` installs the same file | `.ci/run` on a clean clone with an empty HOME and a fresh virtual environment holding only what `.ci/run` installs | met: on commit ccfdc26, `.ci/run` in a fresh virtual environment (no numpy, matplotlib or Pillow before it ran) and an empty HOME installed them, ran pytest (368 passed) and both sign-off runs, and exited 0 | README (Sign-off) |
| DC2 the start-up releases with 2 to 3 σ of margin | high | the reference vs at a quarter of the start-up's bias (1/29 of Q1's current at ff, 1.98 V, -40 °C, 1/38 at tt); each comparator a 32 µm² weak-inversion nfet_01v8_lvt pair with 40 µm² strong-inversion pfet_01v8_lvt loads, input offset σ 1.52 to 1.66 mV from the kit's coefficients; the kicks driven from the rails through a level shifter and an inverter, the GP kick four times longer | `startup_offset`: the whole circuit from the dead state with +10 mV (6 σ at the worst corner) in series with both comparators' reference inputs, rows settle_offset, start_ptat_offset and kick_off_offset at every corner and -40, 27, 125 °C; `startup` prints the four kicks (node A, GP, SU, IB precharge) and row kick_off reads the largest; `make review-startup` | least margin 68 mV for node A and 71 mV for PSNS over vs at ff, 1.98 V, -40 °C (45 and 47 σ), 68 to 137 mV at the nine points; with the offset: settle 25.5 to 42.6 µs, largest kick 0.009 nA; without it: settle 26.0 to 42.2 µs, largest kick 0.009 nA (`signoff sim` at the nine points, commit 79c651d, core extracted). The offset deck bites: +80 mV on node A's comparator leaves 169 µA of kick on and VREF at 0.823 V. `make review-startup` (schematics, commit 79c651d): all 90 samples start, settle 18.8 to 45.3 µs, largest kick 0.0099 nA; idd 21.90 µA at tt | signoff run, this table, docs/failures.md |
| DC3 one trim at 27 °C leaves one die in eight above 30 ppm/°C | high | built: vref_otrim, R3's six binary segments at its VSS end (±2% in 64 steps of about 0.062%); production's procedure `vref/trimsearch.py` (output_trim: PTAT code held at 16, the output code from the step table and one verify read); Q1 of 9 units and Q2 of 72 (R2 12% longer so that the least TC sits at code 16, R3 re-centred); vref_ctrl holds the six bits | `make fresh` (100 samples of seed 2026, tt, drawn leaves extracted, `scripts/fresh.py`) against the model's bands (`make population`); row tc_every_die (each of the locked 30 samples ≤ 30 ppm/°C: a guard, not evidence); stretch row tc_mismatch; `make centring`'s bench (`tc_code`) at codes 15 to 17 at the three corners | met on transistors: `make fresh` on commit bc3a8ad (the circuit as built; the aim on TPIN has since counted the T-switch's 5 kΩ, 0.005% lower) leaves no die above 30 ppm/°C and 12 above 15, median 11.0, 90th percentile 15.9, worst 19.9, mean + 3σ 19.9 ppm/°C, VREF within −0.193 to +0.341% over temperature, output codes 16 to 43 (against 14 above 30 and a worst of 65.0 with the PTAT trim alone on commit b265739). The circuit without mismatch: 8.1 / 9.4 / 7.8 ppm/°C at code 16 at tt / slow_cold / fast_hot, codes 15 and 17 worse at each (`tc_code`, schematics, commit ff16fb3). The model's population: see BP3 | docs/population.md, docs/datasheet.md (Trim), docs/failures.md, this table |
| DC7 the model's supply term and PTAT shape | medium | kline from the mirror, amplifier and correction blocks at the supply's two ends, 1.62 and 1.98 V, at every corner, in place of the corner's supply ±10% (1.458 V at slow_cold, 2.178 V at fast_hot); the PTAT node vp0 · (T/T0) · (1 + vptc · dT + vptc2 · dT²) (model/vref.va, fit_ptat in vref/modelfit.py) | the `model` bench also compares the model with the whole circuit at the trimmed code in mode 00 with the supply at 1.62 and at 1.98 V (row model_vdd, ≤ 1 mV) and on TPIN in mode 01 into the tester's 100 MΩ (row model_tpin01, ≤ 1 mV), over the 15 °C grid; `signoff sim signoff/vref.toml model --corner C --samples 0` at tt, slow_cold and fast_hot on commit 0866684 (drawn leaves extracted) | met at the three corners: model_vdd 0.568 / 0.728 / 0.530 mV and model_tpin01 0.081 / 0.118 / 0.060 mV at tt / slow_cold / fast_hot, model 0.514 / 0.565 / 0.530 mV (0.470 / 0.522 / 0.483 on commit b265739). kline 1.32e-4 / 1.34e-4 / 1.40e-4 V/V (was 1.32e-4 / 1.29e-3 / 8.09e-5): from 1.62 to 1.98 V at 27 °C the model's VREF rises 0.047 / 0.048 / 0.050 mV and the circuit's 0.093 / 0.095 / 0.093 mV (the old fit's 0.47 mV at slow_cold). The PTAT node's fit is within 0.036 to 0.069 mV of the block (−0.5 to +0.9 mV with the straight shape); the old fits against the same circuit runs give model_tpin01 0.878 / 0.808 / 0.960 mV, worst at −40 °C. The rise of model and model_vdd is error that the old fits hid: the straight shape's +0.8 to +0.9 mV at 125 °C lifted the model's correction there, and at slow_cold the old kline lifted the model's 1.98 V curve by 0.4 mV. What remains is a fall of the model below the circuit above 95 °C, −0.51 to −0.57 mV at 125 °C in mode 00 at every corner; in mode 11, the correction off, it is −0.37 mV at tt (a development copy of the bench on commit 0866684, not kept), so most of it is in the core, not in the supply term or the PTAT node; and the circuit's line grows from 0.07 mV at −40 °C to 0.24 mV at 125 °C (tt), which a constant kline cannot follow (the blocks at tt show the same growth, 0.19 mV, 0.07 to 0.09 mV under the circuit at every temperature) | this table, signoff run |
| DC4 the PTAT cell's forcing loop is not shown stable | medium | none needed in the circuit | `curvloop`: Middlebrook's probe at SU in a copy of vref_curv (tests/test_curvloop_copy.py fails if the copy drifts from the leaf), row curv_phase_margin (≥ 55°) at every corner and -40, 27, 125 °C | met: 83.06 to 84.44° at 7.34 to 8.82 kHz, 31.5 to 33.6 dB of loop gain (`signoff sim` at the nine points, commit 45d7bba, core extracted) | signoff run |
| DC5 rows that cannot fail | medium | mode 10: row mode10_bump gates VREF's largest move from the entry into mode 10 with TPIN at 0 V to 200 µs after the return to mode 00 (≤ 1 mV); mode10_recover, which read 0 µs by construction, is removed, because any move that it could see exceeds 1 mV. Mode 11: `mode11` bench and row mode11_settle, the tester's wait of 300 µs. Leaf rows: dvbe_sigma, tap_match and pair_offset give the σ over 30 samples of the array's ΔVBE, the tap ratio and the pair's input offset against the mismatch budget, beside nominal rows for the systematic slips (dvbe_err, tap_nominal, pair_balance). Amp rows: `amp` holds the amplifier's output as far under its supply as the running reference holds GP and biases it with a copy of IBA's current | `tpinvbe`, `mode11`, `amp` at the nine points; `bjt`, `res`, `pair` over 30 samples at tt and -40, 27, 125 °C (layout configuration, extracted) | mode10_bump met, 0.0098 to 0.0124 mV; with VBER wired to node A in a copy it reads 401 to 593 mV (a slip that tpin_vbe alone passes). mode11_settle met: TPIN within 0.01% in 150 to 206 µs, VREF 150 to 205 µs, VREF falling to 0.10 to 0.13 V on the edge. dvbe_sigma met (0.144 to 0.241%, limit 0.48%), tap_match met (0.0159%, limit 0.041%), pair_offset not met: 0.215 mV against the budget's 0.18 mV (signoff/pending). amp_gain, amp_supply and pair_vsd met; amp_idd not met with the real bias: 5.08 to 7.19 µA against 6 µA (6.01 µA at tt, 27 °C; signoff/pending) | signoff run, docs/datasheet.md, signoff/pending |
| DC6 records that the netlist does not support | medium | the datasheet places the degeneration resistors in vref_mirror, outside the drawn array; vref_start's comments, the datasheet and this table give the reference's share of Q1's current, the branches and their current (five branches, 0.49 µA at tt) and the margins; `scripts/docs.py` takes each block's words from its netlist's title line and each row's label from its about line, so no second copy can drift | tests/test_docs.py (title lines of every leaf, a missing title or about line fails); the generated tables from the sign-off run of the commit named in them | the tables in the README and the datasheet come from the sign-off run of commit ccfdc26, made on a clean clone with no local changes; tests/test_docs.py passes (64 cases) | README, docs/datasheet.md |
| DC8 the register is timed cold only | medium | the flow's corners are ss at -40 °C and 1.60 V, ss at 100 °C and 1.60 V (the kit's hottest slow view) and ff at -40 °C and 1.95 V; the flow bench times each view alone and holds the slow rows to the worse ss view | `flow` (rows slack_setup_slow, slack_hold_slow, slack_setup_fast, slack_hold_fast, route); tests/test_flow.py (the worse view picked in both orders, a missing or garbled hot report fails) | met: setup 13.243 / 13.563 / 15.058 ns and hold 0.954 / 0.947 / 0.260 ns at ss cold / ss hot / ff, no routing violation (`make flow` and `signoff sim` of flow, commit 33b1bd9) | signoff run |
| DC9 CI would not land on a two-core machine | high | the `tc` bench reads its temperature curve from one DC sweep of temperature (every 5 °C, each point solved from its neighbour) and 27 °C as an operating point, in place of 17 to 22 operating points each solved by gmin stepping on the extracted resistor array, and takes its first reading from the running state (the `trim` bench keeps each sample's power-up from zero); in every command bench the later operating points of a sample start from the node voltages of its first running reading as nodesets, at reltol 1e-6, about 1 s a point against 8 s of gmin stepping | processor time of `.ci/run` on a clean clone; `make tc-grid-check` compares the sweep with operating points on the whole grid | `.ci/run` on a clean clone of commit ccfdc26 took 142.7 processor minutes (24.5 minutes on 8 cores), on commit cf3d21c 132.2 (20.1 minutes) and on commit 9431222 124.6 (18.8 minutes), against about 263 on commit e572d42, with every sample, corner and row kept and the rows of this review added. In that run a `tc` sample took 33 to 74 s (median 46 s) and a `trim` sample 35 to 82 s (median 48 s, most of it the power-up), against about 160 and 52 s on commit 16615d2. `make tc-grid-check` on commit ccfdc26 (drawn leaves extracted): the sweep reads within 0.26 to 0.27 µV of operating points solved from ngspice's own guess at every grid point and its box TC within 0.0017 ppm/°C, and the operating points from the nodesets within 0.06 µV and 4e-5 ppm/°C, at tt, slow_cold and fast_hot | README (Sign-off), this table |

## Review of the plan beyond the specification (BP1 to BP5)

These findings concern the trim by shape. It was chosen on the model's population and is built: the output trim, production's procedure and the nine-unit PNP array (DC3).

| finding | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| BP1 swapping the amplifier's inputs alone turns the core into a latch | high | no chopper: the population shows that reading the pair's offset does not pay at the tail (with the PNP array of nine times the units, at the upper bound: 47 dies above 15 ppm/°C against 90 without it, but a worse worst die, 27.6 against 24.6 ppm/°C for the output trim alone; population of commit e7a0f46), so no mode swaps the pair, and the circuit has no new test mode | the strategies' table of `make population` (split_chop against output) | closed without a circuit: no such mode is built, so no `loop` row or mode transient is owed to one; the model's CHOP pin stays for the population only, held low in every comparison with the circuit | docs/population.md |
| BP2 leg A against leg B is flat, and the population's shapes are assumed | high | each group's shape measured: every sample's untrimmed curve less the curve without mismatch fitted onto 1, T and VBE(T) (vref/shapes.py, scripts/shapes.py, model/shapes.json), and the population draws each group's (a, b, c) from its measured covariance, the input pair apart; 'rest' drawn by its parts (PNPs, R1 and R3, trim, mirror) | the population's one-reading regression against the transistors' in docs/population.md, and each transistor sample replayed on the model | the legs are not PTAT-shaped: b per a −1.34 µV/K per mV (flat would be 0, PTAT +3.33); the taps follow VBE (−2.59, r = −1.00); the pair is flat (b σ 0.06 µV/K); the PNPs tilt and bow with no value (b σ 7.1 µV/K, r = +0.05 with a). The model's slope after today's trim per % of untrimmed error is −4.77 mV against −5.40 (DC3's 64 dies), −5.18 (`make fresh`) and −5.69 (locked 30), each inside its sampling band; r −0.80 against −0.87 (DC3's 64: just outside the band of 64, −0.86 to −0.71), −0.82 and −0.87; residual 1.37 mV against 1.20, 1.46 and 1.14, inside; slope σ 2.28 mV against 2.43, 2.52 (`make fresh`: just outside the band of 100, 2.04 to 2.51) and 2.26. So the model's slope per % is 8 to 16% shallower than the transistors' (−4.77 against −5.18 to −5.69 mV). Replayed, the samples' TC on the model is within +0.1 to +0.5 ppm/°C on average of the transistors', −7.3 to +7.3 ppm/°C at worst, where the bit-by-bit search lands one code apart | docs/population.md, this table |
| BP3 one die in 1,000 cannot be shown from 30-sample calibrations alone | medium | every group's σ at its measured value and at its 95% upper bound (×1.28); each group's shape measured again on the built design (`make sensitivity`, all groups and the parts of 'rest', 330 runs, and `make shapes`); 100 fresh transistor dies check the model's bands for 100 dies (`scripts/population.py --fresh`); row tc_every_die kept as a guard only | `make population` (scenarios calibrated and upper, production's trim on every model die); `make fresh` against the model's band of 100 dies, figure by figure | met for the one-in-1,000 bound: with every group at its upper bound the model holds 0 of 1,000 dies above 30 ppm/°C (worst 28.9, mean + 3σ 21.5; at the measured σ 0 above 30, worst 23.0; docs/population.md, generated on commit 8e98a4c). Not met for the bands: make fresh's figures lie inside the model's 100-die band on 3 of 8 (above 30, worst, VREF's low end); the model's dies read 1 to 2 ppm/°C better in the bulk (transistors 12 above 15, median 11.0, 90th percentile 15.8, mean + 3σ 19.9, VREF's high end +0.341%; model's bands 1 to 8, 8.8 to 9.8, 12.3 to 14.2, 16.2 to 19.3, +0.208 to +0.260%). Attempts, each a `scripts/population.py` run on 1,000 dies: (1) shapes of the one-unit array, PNPs scaled by 1/9 in variance (commit d22c877): 3 of 8; (2) shapes measured on the built design: 3 of 8 (the record); (3) with the model's own error against the circuit without mismatch added to every die (`--nominal-curve`, the fresh run's die without mismatch: a −0.083 mV, b +0.5 µV/K, c +7.1 mV): 2 of 8, median 10.4 against 11.0 (band 10.0 to 10.8), 90th percentile band 12.9 to 14.7, upper bound worst 27.0; (4) with each drawn group's mean shape added (`--group-means`), alone 3 of 8 and with (3) 2 of 8, upper bound worst 27.2 and 25.7. The locked 30 with every group (`make sensitivity`, group all): TC after trim 11.0 ± 2.9, worst 24.0 ppm/°C, none above 30 | docs/population.md, signoff/pending (population_bands), this table |
| BP4 the output trim's span and place | medium | built: ±2% in 64 steps (measured −1.98 to +1.91%, 0.0589 to 0.0696% a step at tt, 27 °C); six binary segments at R3's VSS end, each shunted by an xhigh_po resistor through an nfet_01v8 switch with its body on VSS, so every node of the trim sits within 70 mV of VSS (ip/vref_otrim.spice); R3 re-centred so that the mid code puts the circuit without mismatch 0.2% over target | rows psrr_otrim_ends, line_otrim_ends and tc_otrim_ends (codes 0 and 63 at each corner's own temperature), otrim_step_min, otrim_step_max, otrim_span_down, otrim_span_up (`codes`, 27 °C, every corner); the planted fault otrim_bits_swapped; the output codes that the fresh dies and the model's dies use | met in the CI sign-off run of commit cb941b1 (drawn leaves extracted): PSRR 48.33 to 55.57 dB, line 0.019 to 0.235 mV and TC 8.07 to 9.83 ppm/°C with the output trim at code 0 and 63 at the three corners (at code 32 and after the trim: PSRR 48.58 to 61.63 dB, TC 7.67 to 9.37 ppm/°C); steps 0.0584 to 0.0717%, span −1.976 to +1.903% at 27 °C at every corner; the planted fault otrim_bits_swapped is caught by otrim_step_min. Also `signoff sim` of psrr at codes 0 and 63 at tt and slow_cold, −40, 27 and 125 °C: 47.97 to 57.85 dB (commit 6a98ee3). The fresh dies use output codes 16 to 43 and the model's 1,000 dies 10 to 47: no die reaches an end | signoff run, docs/population.md, this table |
| BP5 the new trim's reads against CI's processor time | medium | built: the output code computed from one reading at the mid code and the fitted step table (each bit's share of VREF), then one reading at that code, and a third only where that reading points to another code (`vref/trimsearch.py`, output_trim); the `trim`, `tc` and `codes` benches run it | tests/test_trimsearch.py (known codes, sign and scale, a wrong table taken up by the verify read, the nearer of two kept in either order, garbled readings failing); the reads on the model's dies; CI's processor time | `make fresh`'s 100 dies and its die without mismatch read TPIN once (7, where the first reading already points to code 32), twice (81) or three times (13), 2.06 on average, and the model's 1,000 dies 1.97 on average, 3 at most, against up to six for the bit-by-bit search; `.ci/run` on a clean clone of commit cb941b1: 179.4 processor minutes and 35.3 minutes on 8 cores, against 136.6 on commit 5e6c3a5: the output trim's rows and the 121-unit array cost more than the trim's reads saved; under the 200 minutes, not well under (README, Sign-off) | docs/population.md, README |

## Planted faults

Each is a patch that signoff applies to a copy of the tree; the first lines of each patch say that it is a deliberate test bug.

| fault | slip | row that catches it | result | recorded |
|---|---|---|---|---|
| startup_compare_swapped (`signoff/vref.toml`) | the start-up comparator's inputs swapped, so it kicks while the core runs | settle (`startup`) | caught: VREF 0.98 to 1.05 V with the kick on, no settle figure (`signoff sim` of startup at tt, -40, 27 and 125 °C on a patched copy of commit 79c651d, the resized comparators; 0.94 to 1.09 V at the nine points on commit e572d42) | signoff run |
| bjt_missing_via (`signoff/vref_layout.toml`) | one Q2 emitter of the drawn PNP array without its via | lvs | caught | signoff run |
| curv_r5_half (`signoff/vref.toml`) | the correction's resistor R5 drawn as one of its two series units | curv_lift_hot (`curvdelta`, 125 °C) | caught: the lift is 6.39 to 6.54 mV at the three corners against 2.5 to 5.0 mV (`signoff sim` on a patched copy, commit after 652903a). The model bench on the same copy (tt) fits the correction's slope ginl at 3.56e-7 A/V against 2.13e-7 A/V for the circuit as drawn | signoff run, this table |
| ctrl_reset_code (`signoff/vref.toml`) | the register resets the trim code to 15 instead of 16 | logic_bench (`logic`) | caught: 51 failures (Icarus, patched copy) | signoff run |
| otrim_bits_swapped (`signoff/vref.toml`) | the output trim's bits 3 and 4 wired to each other's segment, so VREF falls by 15 steps from output code 15 to 16 | otrim_step_min (`codes`, 27 °C) | caught (the CI sign-off run's faults, commit cb941b1) | signoff run |

## Mismatch sensitivity

`make sensitivity-op` on commit e572d42: the op bench (VREF at mid code, tt, 27 °C, 200 µs after the supply ramp) over the 30 locked seeds, with mismatch in one group of devices at a time and the schematics of every leaf. The groups are the matched mirror legs with their cascodes and degeneration resistors (legs), R2 of both nodes (taps), the input pair, the rest of the amplifier (now with its wake-up), the curvature generator, and every other device (rest). Every sample gave its figure.

| group | devices with mismatch | samples | mean | σ of VREF's error | lowest | highest |
|---|---|---|---|---|---|---|
| legs | 30 | 30 | +0.130% | 0.153% | -0.176% | +0.393% |
| taps | 64 | 30 | +0.164% | 0.144% | -0.061% | +0.539% |
| pair | 16 | 30 | +0.132% | 0.319% | -0.563% | +0.872% |
| rest of the amplifier | 79 | 30 | +0.117% | 0.116% | -0.131% | +0.337% |
| curvature generator | 114 | 30 | +0.135% | 0.0005% | +0.135% | +0.137% |
| rest | 128 | 30 | +0.158% | 0.096% | -0.010% | +0.289% |
| all | all | 30 | +0.190% | 0.254% | -0.303% | +0.802% |

The draws of a seed depend on the order of the devices in the netlist, so a group's σ moves between runs by about the 13% standard error of a 30-sample σ and more: on commit 6214308, before the amplifier's wake-up and the PTAT cell's resize, the same target gave legs 0.153%, taps 0.112%, pair 0.318%, rest of the amplifier 0.110%, curvature 0.006%, rest 0.138%; an intermediate circuit between commits a09ca7c and 2e080b5 gave the pair 0.209% and the taps 0.136%. The circuit before the mirror was degenerated (the circuit of commit bc79568) gave legs 1.08%, taps 0.29%, pair 0.22%, rest of the amplifier 0.13%, rest 0.12%, all 1.20%. With every group at once the 30 seeds give 0.254%, under the groups' quadrature sum of 0.411%; each run draws its own values (see above), and the gap is wider than a 30-sample σ's error alone explains. The trim population (docs/population.md) is calibrated to the groups above.

The TC part, `make sensitivity` on commit b265739 (the `tc_shape` bench of runs/tc.toml for each group over the same 30 seeds, 210 runs, schematics, patched R; files that the bench does not read changed in the working tree while the later groups were copied): each sample's curve at mid code, then its trim at 27 °C and its curve at its code; the untrimmed error, the box TC of the untrimmed curve and the box TC after the sample's own trim. Every sample gave its figures. The parts of 'rest' ran after it on commit 15a4b6b (`make sensitivity SENSITIVITY_GROUPS=rest_bjt,rest_r1r3,rest_trim,rest_mirror`, 120 runs; one file that the bench does not read changed).

| group | devices with mismatch | σ of the untrimmed error | σ of the untrimmed TC | mean TC after trim | σ of the TC after trim | lowest | highest |
|---|---|---|---|---|---|---|---|
| legs | 30 | 0.148% | 0.96 ppm/°C | 10.63 ppm/°C | 2.71 ppm/°C | 7.32 | 18.50 |
| taps | 64 | 0.125% | 1.47 | 11.74 | 4.26 | 6.97 | 22.12 |
| pair | 16 | 0.296% | 0.02 | 12.85 | 4.45 | 6.89 | 24.18 |
| rest of the amplifier | 79 | 0.127% | 1.66 | 11.08 | 3.71 | 6.51 | 21.62 |
| curvature generator | 114 | 0.001% | 0.80 | 10.74 | 0.89 | 9.19 | 12.62 |
| rest | 138 | 0.103% | 3.71 | 13.51 | 4.81 | 7.68 | 24.64 |
| of which the PNPs | 25 | 0.073% | 3.64 | 13.34 | 4.69 | 7.93 | 23.80 |
| of which R1 and R3 | 12 | 0.075% | 0.82 | 10.93 | 1.42 | 8.57 | 14.30 |
| of which the trim's segments | 10 | 0.036% | 0.59 | 10.91 | 0.59 | 9.96 | 12.15 |
| of which the mirror's other devices | 13 | 0.000% | 0.05 | 10.71 | 0.06 | 10.56 | 10.82 |
| all | all | 0.345% | 3.83 | 17.19 | 8.63 | 8.45 | 41.75 |

With every group at once, 4 of the 30 samples are above 30 ppm/°C. The same target on commit dc24ae4 (the `tc` bench, which has no untrimmed curve) gave σ of the TC after trim of 2.28 (legs), 5.90 (taps), 4.44 (pair), 3.70 (rest of the amplifier), 0.87 (curvature), 5.56 (rest) and 8.38 ppm/°C (all), 3 of 30 above 30; the circuit of the TC path is the same, and the two runs draw different values for some groups (taps 0.144 and 0.125% untrimmed), which is the spread of a 30-sample σ and the order of the draws. The PNPs carry almost all of 'rest': their mismatch tilts the curve (σ of the untrimmed TC 3.64 ppm/°C) while it barely moves the value at 27 °C, which is what no trim at 27 °C can read; each sample's shape is in docs/population.md. The nominal TC at tt is 10.7 ppm/°C.

On the built design (the output trim, PTAT code held at 16, Q1 of 9 and Q2 of 72 units), `make sensitivity` ran again for every group and the parts of 'rest' (330 runs of `tc_shape`, schematics, locked 30 seeds; commits 7eb7c76 and c5b2280 ('rest' and 'all'), whose circuits are the same; the parts of 'rest' with the local change of one test file), each sample trimmed by production's trim. Every sample gave its figures. `make shapes` wrote model/shapes.json from them.

| group | σ of the untrimmed error | mean TC after trim | σ of the TC after trim | lowest | highest | σ of the slope b |
|---|---|---|---|---|---|---|
| legs | 0.140% | 8.84 ppm/°C | 0.73 ppm/°C | 7.95 | 11.33 | 1.66 µV/K |
| taps | 0.123% | 9.49 ppm/°C | 1.20 ppm/°C | 7.96 | 13.35 | 2.90 µV/K |
| pair | 0.309% | 8.23 ppm/°C | 0.11 ppm/°C | 8.11 | 8.46 | 0.03 µV/K |
| rest of the amplifier | 0.106% | 8.98 ppm/°C | 1.08 ppm/°C | 8.04 | 12.97 | 2.35 µV/K |
| curvature generator | 0.001% | 8.74 ppm/°C | 0.61 ppm/°C | 7.54 | 10.08 | 1.41 µV/K |
| rest | 0.083% | 9.69 ppm/°C | 1.24 ppm/°C | 8.18 | 12.61 | 3.25 µV/K |
| of which the PNPs | 0.028% | 9.43 ppm/°C | 1.01 ppm/°C | 8.01 | 11.39 | 2.70 µV/K |
| of which R1 and R3 | 0.076% | 8.88 ppm/°C | 0.70 ppm/°C | 8.03 | 10.51 | 1.66 µV/K |
| of which both trims' segments | 0.039% | 8.84 ppm/°C | 0.54 ppm/°C | 8.06 | 10.05 | 0.94 µV/K |
| of which the mirror's other devices | 0.001% | 8.43 ppm/°C | 0.06 ppm/°C | 8.29 | 8.57 | 0.10 µV/K |
| all | 0.425% | 10.99 ppm/°C | 2.94 ppm/°C | 7.74 | 24.05 | 5.57 µV/K |

The output trim takes the input pair's flat error out whole (σ of the TC after trim 0.11 against 4.45 ppm/°C with the PTAT trim alone), and the nine-unit array cuts the PNPs' slope σ from 7.1 to 2.7 µV/K. With every group at once none of the 30 is above 30 ppm/°C (worst 24.0); mean + 3σ is 19.8 ppm/°C, over the stretch row tc_mismatch's 15.

## Crossings

`make review-crossings` on commit e572d42 (schematics): amp, curv, mux, startup, op and loop at ss with 1.98 V and at ff with 1.62 V, each at -40 and 125 °C, with the resistors and capacitors at the corner opposite to the transistors'. Every row that holds at every corner is met there, and no run was voided: settle 41.3 µs at most (ff, 1.62 V, -40 °C), PTAT 0.265 to 0.451 V, kick 2.8e-5 nA at most, phase margin 64.0° at least (ss, 1.98 V, 125 °C), amplifier gain 138.1 dB and supply sensitivity 1.78 µV, pair VSD 0.246 V at least, amplifier current 5.44 µA at most, mux on-resistance 8.42 kΩ at most, VREF leakage 0.066 nA at most, no decode error. Two rows that hold at tt only were not judged there: the untrimmed error at mid code reached -0.46% (ss, 1.98 V, 125 °C) and +0.44% (ff, 1.62 V, -40 °C), which the trim takes up, and the curvature generator drew 6.14 µA at ss, 1.98 V, 125 °C against its 4 µA share of the budget at tt. On the circuit of commit 35f6fdd, before the amplifier's wake-up and the PTAT cell's resize, settle was 54.7 µs at most and phase margin 64.4° at least.

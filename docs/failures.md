# Design failures

Each entry is a failure met while designing, with its cause and the fix that went into the circuit or bench. Every figure here is from the schematic, in runs of one bench (`signoff sim`) or in the whole sign-off run, and an entry that used another run names it.

## Start-up held in the Banba false window at -40 °C

- Symptom: at tt, -40 °C, with R1's fixed part lengthened, VREF stayed at 0.06 V after the supply ramp while the supply drew 155 µA.
- Cause: the error amplifier was already biased and held TA = TB with both PNPs off, the false window of the Banba core. Its second stage outpulled the start-up's NMOS on GP, so the two fought at a high current.
- Fix: the start-up also sources a few µA into node A while its comparator says node A is below its own VBE. The amplifier then sees TA > TB and drives GP down itself.

## Operating point on a false resistor solution

- Symptom: an operating point and a ramped-transient operating point both gave VREF of 1.3 to 1.6 V, or the PTAT node at 62 V, at some corners.
- Cause: the kit's res_xhigh_po body resistance falls towards zero at tens of volts, so Newton iterations from a poor start can land on a false solution.
- Fix: the PSRR and line benches take their figures from transients powered up from zero, like the start-up bench. The loop bench, which needs an AC operating point, solves it plainly first and rejects any point with PTAT outside 0.1 to 0.6 V or VREF more than 3% off.

## Ramped-transient operating point with VDD at zero

- Symptom: the AC benches reported a dead reference.
- Cause: ngspice's transient operating point (optran) evaluates a PWL source at t = 0, so the supply was 0 V throughout.
- Fix: the fixture's supply PWL starts at the parameter vstart, which the AC bench sets to the supply.

## PSRR under 45 dB at 125 °C

- Symptom: 44.8 dB at tt, 125 °C.
- Cause: the cascode gate GC came from a diode-connected PMOS into a resistor to ground, so it followed VDD with a gain of about 0.72 at 10 kHz. The mirror devices' VSD then moved with the supply.
- Fix: most of GC's bias current now comes from a core leg through an NMOS mirror, which does not depend on VDD. A smaller resistor keeps it alive at start-up. PSRR rose to 45.2 dB at slow_cold, 125 °C and 46.5 dB at tt, 125 °C.

## Rail-to-rail start-up kick oscillated

- Symptom: with two inverters between the comparator and the kick devices, VREF ended at 0.6 to 0.7 V and transients stopped on a too-small timestep.
- Cause: a hard on/off kick with no hysteresis releases as node A passes the comparator's threshold, and node A then falls back. This set up a relaxation oscillation.
- Fix: the kick devices are driven straight from the comparator's analog output, which gives a graded hand-over.

## VREF 1.2% high at mid code

- Symptom: VREF 0.7589 V at tt, 27 °C, code 16.
- Cause: R3 was five units equal to R2's units, which set R3/R2 = 0.625.
- Correction: this entry once gave the fix as R3 units 1.2% shorter than R2's, but no commit held them: R3/R2 was 0.625 by drawn length in every commit up to the drawn array. What moved VREF to within 0.1% at mid code is not recorded. R3 is now six units of 153.64 µm against R2's two parallel strings of sixteen 184 µm units (R3/R2 = 0.6263, see the next entry), and the `r3_r2` row of the drawn array holds the ratio within 0.622 to 0.628.

## Power-up transients stopped on a too-small timestep

- Symptom: 3 of 30 mismatch samples of the trim bench stopped 5 to 13 µs into the power-up at one trim code, reporting trouble at the mirror drain or a trim pin.
- Cause: long internal time steps across the start-up's kick.
- Fix: every power-up transient is limited to 0.2 µs steps.

## Error amplifier

- Narrow nfet at the slow corner. Symptom: the operating point stopped at ss, -40 °C with "Pclm is not positive" on an nfet_01v8 of w = 0.42 µm, l = 20 µm. Cause: the kit's narrowest width bin gets a negative pclm at ss. Fix: nfet widths of 1 µm or more, and long weak devices as series stacks.
- Sinks and loads swamped the pair's offset. Symptom: σVos of 0.78 mV in a 20-sample run with single L = 20 µm sinks and loads. Cause: a mirror's offset referred to the input falls only as 1/L in strong inversion, and the model stops at L = 20 µm. Fix: series stacks (sinks L = 120 µm, loads L = 80 µm), giving 0.27 mV.
- Plain pfet loads out of headroom. Symptom: the diode side of the load sat at 0.18 V at ss, 1.62 V, -40 °C, with 0.8 mV of offset. Cause: a plain pfet's VSG of about 1.4 V there. Fix: lvt loads.
- Fold current collapsed at ff, 125 °C. Symptom: 0.067 µA instead of 0.24 µA. Cause: the tail's bias leg was a single device mirrored from a stacked reference, so the ratio drifted over corners. Fix: a bias leg built as the same stack.

## Curvature generator

- Supply sensitivity of the PTAT cell. Symptom: V_PTAT moved 4.4% from 1.62 to 1.98 V and read 14% low at ss, 1.62 V, -40 °C. Cause: with a plain NMOS pair over the PNPs, one branch took the whole supply change through DIBL, with only 0.1 V of headroom when cold. Fix: a forcing amplifier drives the gate line, so both branches sit at VDD - VBE. The supply effect is now 0.06%.
- Hot lift spread over corners. Symptom: INL of 8.9, 11.6 and 15.0 nA at ss, tt and ff, 125 °C. Cause: the tail was MC alone, so the replica's gate voltage followed MC's threshold. Fix: the tail is a ratio copy of the cell current, with MC in series only to starve it. The lift is now 3.69, 3.76 and 3.79 mV.
- Copy ratio off. Symptom: a mirror ratio of 21 where 26 was drawn. Cause: one wide device against narrow units (narrow-width effect). Fix: separate unit instances.
- Cell did not start on a short kick. Symptom: a 5 µs kick left the cell dead with W = 10 µm, L = 10 µm mirror units. Cause: about 20 pF on the gate line. Fix: small units and a kick released by the cell's own emitter rather than by time.

## Measurement

- False PTAT state in the temperature sweep. Symptom: 64 ppm/°C at tt, with the PTAT node at 93 V at -35 °C. Cause: the transient's starting operating point landed on a false res_xhigh_po solution. Fix: every point is powered up from zero (uic), and the guard rejects PTAT above 1 V. Later, once the command benches loaded the resistor model whose voltage coefficient is held above 5 V (the false branch's cause, see below), each sample's first reading stays a power-up from zero and the later ones are operating points, each taken only inside the running window and without ngspice's transient fallback, with a power-up in its place otherwise (README, Results).
- Unsettled mode-11 reads. Symptom: TPIN still moved 0.73 mV in the last 20 µs of a 150 µs read, about ¾ of a code, and still 0.11 mV in a 200 µs read at slow_cold, 27 °C. Cause: R3 charging TPIN's 60 pF, with a 19 µs time constant, after a start-up of up to 50 µs. Fix: 300 µs reads in mode 11, and a settling check on every reading.
- Guard too tight at the trim's ends. Symptom: the `codes` bench withheld its figures at fast_hot, 125 °C, with VREF at 0.7242 V at code 0. A first fix, which centred the 3% window on the code's designed VREF, then withheld a live mismatch sample of `tc` reading 0.7390 V at code 31, -40 °C, where the step is smaller. Cause: the guard held every code within 3% of 0.750 V, but code 0 is designed 2.1% low and the untrimmed curve sits 1.4% low there. Fix: VREF must lie within 3% of the band from 0.750 V to the code's designed VREF (0.13% a step). A dead circuit still fails it.
- False resistor state in a power-up transient. Symptom: the `codes` bench at tt read VREF = 0 V at code 31, and one mismatch sample of `tc` read 4 mV at code 13, 125 °C, with VDD pushed to 1.84 V through the supply's 1 Ω. A node of R1 sat at -4e8 V. Cause: the kit's res_xhigh_po voltage coefficient, 1 - bp2 + bp2·sqrt(1 + (bq2·|V|·Efac)²) with bp2 < 0, turns a segment's resistance negative above about 50 V, and a Newton excursion early in the transient settled on that branch, which then feeds power. Fix: the patched model that the command benches load holds the coefficient at its 5 V value above 5 V, which changes no state a 1.98 V chip can reach. Both failing points then start and settle. The plain decks keep the kit's model (see the README, Simulation models).

## Mirror resized for matching, first attempt (not taken)

- Symptom: the untrimmed spread over 30 samples at tt, 27 °C has a σ of 1.19% (mean -0.52%), against a 3σ limit of 1.5%, and samples beyond the trim's ±2% stay outside ±0.2% after trim.
- Cause: a run with mismatch switched on in one block at a time (same 30 seeds, tt, schematic, a scratch script outside the project) gave σ shares of 0.94% for the core's mirror legs, 0.30% for the R2 tap dividers, 0.30% for the input pair, 0.16% for the rest of the amplifier and under 0.1% each for R1, R3 and the PNPs. The mirror legs are lvt pfets of 200 µm² in moderate inversion, so gm/I is about 9/V.
- Attempt: four w = 24 µm, l = 20 µm lvt units in series a leg (1,920 µm², W/L 0.3, gm/I near 4/V) and R2 units doubled in area. The spread fell to σ 0.25% (mean -0.16%).
- Why it was not taken: GP then sits 0.35 V lower and carries far more gate capacitance. Start-up took up to 164 µs at slow_cold, phase margin fell to 51°, PSRR to 44.1 dB at slow_cold, 125 °C (the VREF leg's cascode left saturation), and line reached 1.6 mV. The spread rows stay in signoff/pending. The next attempt needs the start-up and the amplifier's GP drive sized for the larger mirror, and less total gate area on GP.

## Mirror legs degenerated, second attempt (taken)

- Symptom: the untrimmed spread of the first circuit, σ 1.20% over the 30 locked seeds at tt (`make sensitivity-op`, schematic, on the circuit of commit bc79568), 1.08% of it from the mirror legs alone.
- Cause: lvt legs of 200 µm² at a gm/I near 9/V turn 1.1 mV of threshold difference into 1% of current.
- Fix: each matched leg (A, B, VREF) is an 800 µm² lvt device over about 0.3 V of xhigh_po degeneration, so the threshold's share falls by 1 + gm·R (about 3.7) and the rest follows a resistor ratio. The degeneration resistors have four times one string's area (in vref_mirror, see the supply-coupling entry below). The legs' share fell to σ 0.15% and the whole spread to σ 0.35% (same run, the design as landed). The first attempt's larger gate area is avoided, so GP keeps its pole.

## Cascode bias after degeneration: PSRR 29 dB

- Symptom: PSRR of 29.2 dB at slow_cold, -40 °C once the legs were degenerated (`signoff sim` of psrr).
- Cause: the cascode bias GC took its current through a new series resistor from VDD, and with the start-up resistor to ground formed a divider. GC followed VDD with a gain of 0.80 at 10 kHz, and the mirror devices' VSD moved with the supply.
- Fix: GC's diode carries half a leg's current from its own degenerated leg, so the series drop above GC is a small resistance against the start-up resistor, which is twice as long. GC follows VDD at 0.93 to 0.98.

## Start-up slowed by the degenerated legs

- Symptom: settling of 113 to 153 µs at slow_cold, and a relaxation between the start-up kick and the loop in one mismatch sample of the op bench that left the transient grinding for minutes.
- Cause: degeneration caps the legs' current during start-up, so IBA stays near its final 1.2 µA. It alone took about 100 µs to charge the 70 pF of gates on the amplifier's bias line, and the 0.7 µA tail then took as long again to lift the input pair's common source over the pair's 50 pF. The kick released before the amplifier could hold the loop, and the core fell back.
- Fix: a bias precharge in vref_start drives a few µA into IB until a long nfet like the bias stack's sees it carry about a third of its current. A short detector tripped too early when hot, at 0.4 V, and is not used. The tail current is doubled to 1.4 µA, with sinks of 0.9 µA. Settling is now 35 to 69 µs at the nine points.

## Loop slowed by the degenerated legs

- Symptom: the unity-gain frequency fell from 43 to 74 kHz to 9 to 20 kHz, and settling and PSRR at 10 kHz fell with it. Halving the Miller capacitor restored the frequency, but then PSRR at slow_cold, 125 °C was 44.5 dB and phase margin at fast_hot, 125 °C 55.6°.
- Cause: degeneration divides the core's transconductance from GP by 1 + gm·R, about 3.7. The non-dominant poles had moved down with R2's and the degeneration's larger poly area.
- Fix: a Miller capacitor of 4 pF (was 14 pF) with a 400 kΩ nulling resistor, which puts the zero near 100 kHz. The unity-gain frequency is 56 to 121 kHz, phase margin 63° or more and PSRR 47.8 dB or more at the nine points (schematic).

## Mismatch mean under the target

- Symptom: the trim bench over the 30 locked seeds at tt (extracted leaves) gave a mean untrimmed error of -0.26% with σ 0.40%, so mean - 3σ was -1.45% against -1.5%, while the circuit without mismatch read -0.06%.
- Cause: the samples' mean sits 0.2% under the mismatch-free circuit, more than the mean's standard error of 0.07% on these seeds.
- Fix: R3's units are 0.2% longer (153.64 µm), which centres the samples' mean instead of the mismatch-free circuit. At tt without mismatch VREF now reads +0.13% at mid code.

## Start-up kicks twice at slow_cold

- Symptom: with the resistors' temperature coefficient restored (command benches), a power-up at slow_cold, -40 °C drops back once near 40 µs and stays within 0.1 mV only from about 106 µs, so the command benches' 120 µs power-up withheld their figures there.
- Cause: the amplifier's tail gate BP waits for the bias line, and the input pair's common source follows the taps until the tail lifts it over the pair's 50 pF. While the pair is off the folded stage drives GP high, and the core falls back until the kick returns. A precharge of BP through the start-up removed the drop, but at slow_cold, 125 °C the circuit then settled at 0.626 V, a false state, so it was not taken.
- Fix: in vref_amp, X is switched off the output side of the folded stage until a replica of the input pair on S carries about a quarter of its share and a copy of the loads shows that G has come down (the two in series against a copy of the tail); meanwhile that side joins G as a second diode, so G comes down from VDD on both sinks and X and GP hold. A servo into S, 30 times a copy of the loads less twice the pair replica, lifts the common source once the loads conduct, and a precharge pulls BP most of its way down as soon as IB is up. The settle row now reads 22.9 to 41.7 µs at the nine points, 41.7 µs at slow_cold, -40 °C (`signoff sim` of startup on commit e572d42, schematic, drawn leaves extracted), against 40.6 to 73.6 µs before.

## Supply coupled into the taps through the resistor array

- Symptom: PSRR of 43.4 dB at slow_cold, -40 °C, 43.8 dB at slow_cold, 27 °C and 44.2 dB at tt, -40 °C in the sign-off run of commit 6214308, with the drawn leaves extracted, against 54.9 dB at slow_cold, -40 °C on the schematic. With only vref_res back on its schematic the figure returned to 54.8 dB.
- Cause: the mirror legs' degeneration resistors had joined the interdigitated array. Their nodes carry the supply's ripple, and each sat next to R2 and R3 units, 20 to 40 fF from a tap chain's inner node (Magic's extraction), so the supply reached the taps, where the amplifier multiplies an error by about 10.
- Fix: the degeneration resistors are back in vref_mirror, a schematic leaf, with the same units, and vref_res holds R1, R2 and R3 only (76 units). PSRR on the extraction is 49.0 dB or more at the nine points (`signoff sim`, commit after 6214308). A shielded block of its own in the array is the way to draw them later.

## Trim step

- Step too coarse at the trim temperature. Symptom: at tt, 27 °C the steps were 0.149 to 0.185% and the span -2.53 to +2.66% against a designed 0.13% step. Cause: the LSB was 0.38% of R1, and VREF moves about 0.43 times R1's change at 27 °C, the PTAT term's share of VREF. Fix: every segment and shunt 0.785 times as long, R1's fixed part longer by the same resistance at code 16. The steps are now 0.117 to 0.143% at tt, 27 °C, and the span -2.01 to +2.07%.
- Step and span away from 27 °C. Symptom: at slow_cold, -40 °C the span is -1.55 to +1.59%, and at fast_hot, 125 °C the largest step is 0.19%. Cause: the trim moves the PTAT term only, whose share of VREF grows from 0.35 at -40 °C to 0.60 at 125 °C (a hand calculation from node A's VBE and R3/R2), so one step in percent grows 1.7 times across the range, as the `codes` runs show. The rows allow 0.18/0.1125 = 1.6 between the largest step hot and the smallest mean step that gives 1.8% cold, before the codes' own spread of about 1.2. Not fixed: the trim is made at 27 °C, where the rows are met at every corner, and the rows at the corners' own temperatures stand in signoff/pending.

## Model block settled on a collapsed mirror

- Symptom: the first model fit put VREF 3.2 mV under the whole circuit at 125 °C (tt), the VREF leg's ratio to leg A falling by 0.4% above 65 °C.
- Cause: the mirror block holds leg A at the core's current by a servo on GP. Unclamped, its operating point at 65, 95, 110 and 125 °C sat with GP far below VSS, where the cascode bias had collapsed and the replica leg's ratio jumped from 0.98 to 1.06.
- Fix: the servo is clamped between 0.2 V and VDD − 0.2 V, and the bench stops when leg A misses its current or the ratio moves by 1%. The worst difference fell to 0.51 mV at tt, 0.56 mV at slow_cold and 0.52 mV at fast_hot (`signoff sim` of the model bench, schematic leaves and drawn leaves extracted).

## Model's supply term fitted below the supply range

- Symptom: from 1.62 to 1.98 V the model's VREF rose 0.47 mV at slow_cold against the circuit's 0.09 mV (kline 1.29e-3 V/V, ten times tt's 1.32e-4), and its PTAT node missed the curvature block's by −0.5 to +0.9 mV, 0.81 to 0.96 mV on TPIN in mode 01 at −40 °C (design review DC7; `model` bench, commit b265739, and its fits against the runs of commit 0866684).
- Cause: kline came from block runs at the corner's supply ±10%, which put a point at 1.458 V at slow_cold, where the mirror's VREF leg loses headroom and its ratio to leg A falls 0.16% at 125 °C; at fast_hot the points were 1.782 and 2.178 V. The PTAT cell's node bows over temperature, which vp0 · (T/T0) · (1 + vptc · dT) cannot follow.
- Fix: every block's supply runs are at 1.62 and 1.98 V at every corner, and the PTAT node has a square term, vptc2 (within 0.07 mV of the block). The model bench now compares the model with the circuit at both supply ends and on TPIN in mode 01 (rows model_vdd and model_tpin01): 0.73 mV and 0.12 mV at worst, at slow_cold.

## Temperature sweeps give another answer than operating points

- Symptom: a `dc temp` sweep of the PNP array gave VBE 4.5 mV higher at its first point (-40 °C) than the same sweep started at -45 °C, and ΔVBE that bent at the first point.
- Cause: ngspice's temperature sweep does not give the same operating point as `option temp` with `op` for the kit's PNP at every point; op runs at one temperature were the same whatever the order.
- Fix: the model's blocks and the population run `option temp` and `op` at each temperature, never `dc temp`.

## Start-up kicks twice at every corner

- Symptom: at 27 °C as well as at slow_cold, -40 °C, a power-up nearly settles, then VREF falls to 0.08 to 0.2 V near 30 to 45 µs and rises again; it stays within 0.1 mV only from about 90 µs (tt) and 105 µs (slow_cold). Seen in the register bench and in a power-up with the waveform kept.
- Cause: the same as "Start-up kicks twice at slow_cold" above: the kick releases before the amplifier's tail has lifted the pair's common source.
- Cause, in full: the sinks run from IB long before the tail has lifted S, and G starts at VDD. When the cascodes connect, the sinks pull X down through the 400 kΩ nulling resistor faster than G can follow, and XPO drives GP high.
- Fix: the one above. On the command benches' header (resistor coefficient restored, code 16, mode 00, schematic leaves, power-up waveforms kept by a development bench outside the project, circuit of commit e572d42), the kick acts once, VREF never falls back below 0.43 V after 15 µs, and it stays within 0.1 mV from 49 to 56 µs at fast_hot, 60 to 62 µs at tt and 70 to 80 µs at slow_cold, against 66 to 98 µs before at the same nine points. The rest is a slow tail of the closed loop, a time constant of 8 to 16 µs over the last millivolt, seen before the change as well; the architecture's 60 µs for settling into the 0.5% band (row settle) is met at every point.

## PTAT cell held below its amplifier's tail

- Symptom: with the cell resized for matching (40 µm² mirror units, 256 µm² pair) and the forcing amplifier's tail at four units with loads equal to a mirror unit, the PTAT node took 51 to 116 µs after the ramp to come within 0.5 mV of its final value, against about 30 µs before; with eight units it stayed at 0.96 to 1.23 V at -40 and 27 °C at every corner. Figures from a copy of the `startup` deck, outside the project, that also times PTAT's settling, at the nine points (schematics, circuit of commit f73f943 and the trials before it).
- Cause: the start-up's kick sinks about 17 µA at full drive and pulls SU below the amplifier's tail node before PSNS, slowed by the larger pair, reads a VBE. Both input devices then sit in triode, SU, the load's gate line and the tail move as one node, and only the loads pull it up, against a tail that copies the overdriven cell. Loads weaker than the tail's share hold it there.
- Fix: a tail of two units (100 nA) and loads equal to a mirror unit, which together carry twice the tail when overdriven. The node now settles within 100 to 123 µs at the nine points, well inside the 195 µs at which `tpin` reads it.

## First amplifier wake-up stuck half on

- Symptom: with a first wake-up that compared a small copy of one input-pair side on S with a copy of IB's stack and drove BP's pull-down through an inverter from VDD, the reference settled at 0.663 V at tt, 125 °C and 0.821 V at fast_hot, 125 °C, with TA - TB at 10 mV, and settling elsewhere was no better (development power-ups with internal nodes kept, schematics, circuit of commit 1810c27 with the trial edit).
- Cause: the copy's drain cannot rise above S, 0.6 to 1.2 V, so the inverter's input sat near its threshold when hot and BP's pull-down stayed half on. A second trial compared the pair's copy with a copy of the tail on BP, a ratio that swings rail to rail, but it engaged only once BP had left VDD, then overshot S to 1.45 V and drove GP to VDD (settling 73 to 111 µs).
- Fix: the wake-up now in vref_amp (see "Start-up kicks twice at slow_cold"): X itself is held off the folded stage, and every detector's levels were checked at the nine points after settling.

## Input pair's offset over its share of the spread

- Symptom: row pair_offset, the input offset's σ over 30 samples, read 0.215 mV at tt, -40, 27 and 125 °C on the extracted pair (`signoff sim signoff/vref_layout.toml pair --corner tt --samples 30`), against 0.18 mV, the pair's 0.22% of VREF in the mismatch budget.
- Cause: 4,800 µm² a side gives σ 0.22 mV by the kit's 10.89 mV·µm, as the plan's own estimate says; the budget's share needs about 7,300 µm² a side.
- Fix: none in the circuit yet. A pair of 9,600 µm² a side lost PSRR and settling on the schematic (design review PR3), so a larger pair waits on the loop; the row stands in signoff/pending.

## Amplifier bench fed its own supply into the reference

- Symptom: with the whole reference added to the `amp` bench to set the amplifier's output level and bias, its supply step read GP at the supply itself (1.62 and 1.98 V), and the amplifier's operating point fell to ngspice's transient fallback, which left its output 88 mV off the level it was to hold.
- Cause: the amplifier's own supply node `vdd` and the reference's `VDD` are one node, since ngspice ignores the case of node names; the amplifier's source then drove the reference's supply behind the fixture's 1 Ω. Separately, values kept with `let` vanish when the next `op` makes a new plot.
- Fix: the amplifier's supply is `vdda`, and the output level and the bias follow the reference inside the one solve (a behavioural source on the reference's VDD and GP, a current-controlled copy of the current in IBA), so no value has to cross an analysis. Moving the reference's supply with the amplifier's made ngspice solve the whole reference afresh at 1.62 V, which at fast_hot, 27 °C ended in an overflow in the kit resistor's expression during gmin stepping and voided the run; a DC sweep from the running state took 10 minutes a run. Only the amplifier's supply moves now: the reference's GP keeps its drop under VDD within 1.3 mV from 1.62 to 1.98 V.

## Amplifier over its current share with the bias it really gets

- Symptom: with the bias that the core's IBA leg gives it (0.97 to 1.33 µA) in place of an ideal 1 µA, the amplifier draws 5.08 to 7.19 µA, over row amp_idd's 6 µA at tt, 27 °C (6.01 µA) and at fast_hot (7.11 to 7.19 µA); with an ideal 1 µA it drew 5.34 µA at tt, 27 °C (`amp` bench at the three corners, each at -40, 27 and 125 °C, commit 0e30c17, schematics with the drawn leaves extracted). A trial IBA leg of 0.8 of today's (xmpi and xmci w = 8, xrdi l = 220, outside the tree) gave 0.78 to 1.10 µA and 4.06 to 6.02 µA: still over at fast_hot, 125 °C.
- Cause: IBA is half a mirror leg, about 1.13 µA at tt, and follows the core's current, which rises about 18% at fast_hot with the resistors; the amplifier's currents are all copies of its bias, and it was sized for 1 µA.
- Fix: not made yet (signoff/pending, amp_idd). An IBA leg in vref_mirror of about 0.75 of today's, or an amplifier sized for its real bias, would bring it under 6 µA at fast_hot; either moves the loop, PSRR, start-up and offset. Since R2 was lengthened for the nine-unit PNP array the core's current is lower: IBA 0.87 to 1.20 µA and the amplifier 4.56 to 6.46 µA, still over at fast_hot only (CI sign-off run of commit b23bcf2), so a leg of about 0.9 of today's would do (estimated).

## Start-up released with 2 to 3 σ of margin

- Symptom: in the review of the drawn core, at ff, 1.98 V, -40 °C, node A ran only 35 mV above the start-up's reference vs (32.9 to 38.5 mV over 100 samples), and PSNS 35 to 41 mV. With +25 mV in series with the comparator's reference input the kick never let go: 3.4 µA into GP, 80 nA into node A, VREF 0.757 V (+0.6%), inside every bench's running band, so no row saw it.
- Cause: vs ran at 1/8 of Q1's current at tt and 1/6 at ff, 1.98 V, -40 °C, where the start-up's bias is high and the core's current low. Both comparators had 4 µm² lvt input pairs and 2 µm² lvt loads, all in weak inversion, so the loads' mismatch reached the input at a gm ratio near 1: about 11 mV of input offset σ by the kit's coefficients.
- Fix: vs at a quarter of the bias (1/29 of Q1's current at ff, 1.98 V, -40 °C, 1/38 at tt); 32 µm² input pairs in weak inversion and 40 µm² loads (two w=1 l=20 in series) in strong inversion, at a gm ratio of 0.28 to 0.39, for an offset σ of 1.52 to 1.66 mV; the least margin is 68 mV for node A and 71 mV for PSNS, 45 and 47 σ. The larger input devices lift the comparator's low output to its tail, up to 0.3 V, so each kick is now driven from the rails through a plain NMOS against a 25 nA source and an inverter. The `startup_offset` bench puts +10 mV (6 σ at the worst corner) on both reference inputs, and the kick rows read all four kicks. Figures in the start-up's netlist comments.

## Rail-driven GP kick drew 200 µA

- Symptom: with the kicks driven from the rails, the GP kick (w=1 l=1) sank up to 145 to 200 µA while the core started, against 29 µA before (a development copy of the `startup` deck printing each kick's peak, schematics, the nine points, circuit of commit 79c651d with the GP kick at l=1).
- Cause: its gate used to follow the comparator's output, which released during the supply ramp; the larger comparator now releases after the ramp, and the inverter gives the gate the whole supply.
- Fix: the GP kick is four times longer (w=1 l=4), 18 to 62 µA at full drive; settling stays within 25 to 43 µs.

## One trim at 27 °C left one die in seven above 30 ppm/°C

- Symptom: on 100 fresh mismatch samples at tt (`make fresh`, seed 2026, commit b265739, drawn leaves extracted), each trimmed at 27 °C as production does, 14 dies are above 30 ppm/°C (median 16.2, worst 65.0, mean + 3σ 51.8), where the locked 30 samples give 4 (`make sensitivity`, all groups, schematics). The slope after trim follows the untrimmed error at −5.18 mV per % (r = −0.82).
- Cause: the PTAT trim is searched for the value at 27 °C, so every error that is not PTAT-shaped becomes slope: the pair's offset is flat, the legs, the taps and the amplifier's other devices tilt against the value (b per a of −1.3 to −2.8 µV/K per mV). And the largest slope has no value at all: the PNPs' mismatch (group rest_bjt, σ of the slope 7.1 µV/K, no correlation with the value), because the kit moves each unit's saturation current, XTI and beta together and Q1 is a single unit, so no reading at 27 °C can see it. The circuit without mismatch also has its least TC at PTAT code 17 (6.8 ppm/°C at tt), not at code 15, where its value sits on target (10.7 ppm/°C) (`make centring`).
- Fix: built. An output trim (vref_otrim: R3's six binary segments at its VSS end, ±2% in 64 steps of about 0.062%) takes the value, the PTAT code stays at 16, where the circuit without mismatch now has its least TC, and the PNP array has nine times its units (Q1 of 9, Q2 of 72; R2 and R3 re-centred). On 100 fresh samples of the same seed (`make fresh`, commit bc3a8ad, drawn leaves extracted): no die above 30 ppm/°C and 12 above 15; median 11.0, 90th percentile 15.9, worst 19.9, mean + 3σ 19.9 ppm/°C; VREF within −0.193 to +0.341% (3σ band) from −40 to 125 °C; output codes 16 to 43 used.

## Q1 of nine units put the least TC far from the mid code

- Symptom: with the PNP array at nine times its units and nothing else changed, the circuit without mismatch fell 23 mV from -40 to 125 °C at PTAT code 16 (185 ppm/°C; `tc_code` at codes 4 to 28, tt, schematics, commit 5aa6405), and even code 28 gave 126 ppm/°C.
- Cause: at a ninth of the current density, VBE sits VT ln 9 (57 mV) lower and falls about 10% faster, so R3/R2's CTAT share outweighed the PTAT term that R1 sets.
- Fix: R2 12% longer (unit 184 to 206.3 µm), which puts the least TC at code 16 at all three corners (8.1, 9.4 and 7.8 ppm/°C at tt, slow_cold and fast_hot; codes 15 and 17 worse at each), and R3 re-centred with the output trim's segments at their mid code, VREF 0.2% over target at tt (`tc_code` at codes 15 to 17 and `op`, commit ff16fb3 before the R3 step of 0.07%).

## Output trim's bit inverters leaked at ff, 125 °C

- Symptom: the supply current at fast_hot, 125 °C rose by 0.15 µA for each output bit at 1 (25.69 µA at code 0, 26.56 µA at code 63; `op` at five codes, schematics, before commit ff16fb3).
- Cause: each bit's inverter was the minimum device (l = 0.15 µm), whose off PMOS leaks that much at ff, 125 °C while its input sits at VDD.
- Fix: the inverters are long-channel (w = 0.42, l = 1 µm); the current no longer moves with the code (25.693 µA at codes 0, 32 and 63). The PTAT trim's inverters in vref_trim are the older minimum devices and were not changed.

## Amplifier bench lost its supply figure with the nine-unit PNP array

- Symptom: in the CI sign-off run of commit b23bcf2 the `amp` bench at tt, 27 °C printed no amp_dvos_uv, so row amp_supply failed with one of nine runs empty; the log shows the fresh operating point at 1.98 V reached only by ngspice's transient fallback, after gmin and source stepping failed on the array's emitter nodes.
- Cause: the bench solved two fresh operating points, one at each end of the amplifier's supply; with 121 PNP instances in the core's array the plain solve from ngspice's own guess no longer converges everywhere, and the fallback's end state does not hold the amplifier's output at its set level.
- Fix: the supply change is taken small-signal at the operating point that the bench has already solved: |out/VDDA| over |out/VIN| at 1 µHz, where the servo's 1e15 s holds its node, times the 0.36 V from 1.62 to 1.98 V; 0.62 µV at tt, 27 °C against 0.67 µV from operating points at the two ends where they converged (`signoff sim` of amp). Tried first and left: DC sweeps of the amplifier's supply from the corner's own supply (a sweep's first point, a fresh solve, hung for more than 14 minutes at slow_cold, -40 °C, and fell to the transient fallback at fast_hot, 27 °C), and fresh operating points at the ends with such a sweep as the second way (the end at 1.98 V at tt, 27 °C still gave no figure in signoff's run).

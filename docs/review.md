# Design review table

The plan was reviewed twice. Each finding below names the test or run that covers it in this project, its result so far and where the result is recorded. Every figure here is from the schematic (no block is drawn yet). "signoff run" means the project's whole sign-off run, `signoff run signoff/vref.toml`, of 25 December 2026, whose figures land in `build/signoff/vref/report.json`. A figure marked "patched R" comes from a command bench that restores res_xhigh_po's body temperature coefficient (see the README, Simulation models).

## First review (findings DR1 to DR10)

| finding | severity | fix in the circuit | test or run | result | recorded |
|---|---|---|---|---|---|
| DR1 input-pair offset budget 3x too small | high | pair of 8 + 8 pfet_01v8_lvt units, 4,800 µm² a side | `trim` over 30 fixed-seed samples (rows spread_untrimmed, spread_trimmed) | not met: mean ± 3σ of -4.08 to +3.07% untrimmed, and 2 of 30 samples outside ±0.2% after trim. A run with mismatch in one block at a time (outside the project, see the design failures) put 0.94% of the 1.19% σ on the core's mirror legs. The sensitivity run as a project target has not been run | signoff run, signoff/pending |
| DR2 unfolded first stage breaks line, PSRR and hot operation | high | folded first stage with VDD-referenced cascoded PMOS loads, PMOS common-source second stage | `amp` deck at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C (rows amp_gain, amp_supply, pair_vsd); `line` and `psrr` rows at the same nine points | met at all nine points: gain 136.6 dB or more, supply sensitivity 2.0 µV at most, pair VSD 0.209 V or more; line 0.127 mV at most and PSRR 48.4 dB or more | signoff run |
| DR3 R1's trim switches nearly off at slow_cold | high | switched shunts: each segment of R1 is shunted by an xhigh_po resistor in series with an lvt transmission gate whose bodies sit on the rails. The shortest shunt resistor is about 23x the gate's on-resistance at slow_cold, -40 °C, 1.62 V (a hand calculation), which is less than the 100x the finding asked, so the step rows decide | `codes` bench: all 32 codes at each corner's own temperature (rows trim_step_min, trim_step_max, trim_span_down, trim_span_up) and at 27 °C at every corner (the same rows with _at_trim); `tc` at codes 0, 15, 16 and 31 | monotonic everywhere. At 27 °C every row is met. At -40 °C the span and at 125 °C the largest step miss, because the step follows the PTAT term's share of VREF (see signoff/pending). `tc` at fixed codes and all codes at slow_cold at 27 and 125 °C: not yet run | signoff run, signoff/pending |
| DR4 start-up releases inside the Banba false window | high | the start-up compares node A with its own PNP at about 1/10 of Q1's current and releases only above it; the PTAT cell's kick compares the cell's emitter (PSNS) with the same PNP | `startup` from the dead state at all nine points (rows settle, start_ptat); planted fault startup_kick_cut | met at all nine points, settled within 46.3 µs and the PTAT node at 0.267 V or more; the fault fails settle. The 30-seed start-up runs at slow_cold and fast_hot have not been run | signoff run |
| DR5 mode 10 can knock the core into its false state | high | TPIN reads VBER, a replica leg with its own PNP and R2 copy; node A goes only to the start-up | `tpinvbe` bench: 00 to 10 to 00 with TPIN starting at 0 V, at all nine points (rows tpin_vbe, mode10_recover) | met at all nine points: VREF never leaves its 0.5% band when TPIN returns from mode 10 to 00 from 0 V | signoff run |
| DR6 benches would pass on a dead circuit | high | every whole-circuit bench prints VREF and PTAT and withholds its figure unless VREF is within 3% of 0.750 V and PTAT lies between 0.1 and 0.6 V (1 V in the command benches) | planted fault startup_kick_cut (fails spec:settle); the guard withholds `psrr`, `line`, `tc` figures in the dead runs met while designing | met: the fault is caught. The guards withheld figures of the command benches on dead or false states while designing (see the design failures) | signoff run |
| DR7 the trim row measured a VREF production can't trim | high | the `trim` bench trims as production does: TPIN in mode 11 into 100 MΩ ∥ 50 pF, aim 0.750 V × (1 − R3/100 MΩ), then scores VREF in mode 00 | `trim` at every corner (row function) and over 30 samples (spread_trimmed) | met at every corner, -0.037 to +0.027% after trim; spread_trimmed not met because the untrimmed spread exceeds the trim range (DR1) | signoff run |
| DR8 the phase-margin rule could not reach 55° | medium | capacitor across each R2A (compensated taps, 14.5 pF MIM), cascoded mirror, Miller compensation with a nulling resistor | `loop` (Tian's probe at the amplifier's output) at all nine points (row phase_margin) | met, 60.7° at the worst point (fast_hot, 125 °C) | signoff run |
| DR9 the TC split was optimistic | medium | knee set by 1.5 V_PTAT against a matched replica device whose gate is the PTAT cell's own VBE, so the threshold cancels; MC starves the branch when cold | `tc` at every corner (row tc); `curvdelta` at 125 °C and 27 °C at every corner (rows curv_lift_hot, curv_lift_trim) | met (patched R): 6.7 to 8.0 ppm/°C after trim, lift 4.06 to 4.19 mV at 125 °C and 0.020 mV at most at 27 °C. The run with MNL at ±3σ threshold has not been run | signoff run |
| DR10 test-mux switches in the dead zone; kit's resistor TC misquoted | medium | lvt and isolated-body switches, T-switch for VREF with a long TPIN-side device; the kit's body tc1 of -2.47e-3/K is restored in the command benches | `mux` deck at every corner and temperature (rows mux_ron_ptat, mux_ron_vber, mux_ron_vref, mux_leak, mux_decode) | met: on-resistance 9.7 kΩ at most (the VREF T-switch at slow_cold, 125 °C), VREF leakage 0.066 nA at most | signoff run |

## Second review (cases 1 to 4)

| case | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| 1 dropping the resistors' temperature coefficient hides drift in VREF | high | `scripts/xhigh_tc.py` writes the kit's res_xhigh_po with tc1 and tc2 applied to the body through temper; R1 and the knee were balanced with it | `tc` and `trim` command benches load the patched model (row tc) | met (patched R), 6.7 to 8.0 ppm/°C. The plain decks run through signoff keep the kit's model as ngspice reads it, because signoff loads the kit's models ahead of the project's: listed in signoff/pending with reason 'tool:' | signoff run, signoff/pending |
| 2 every row passes with the correction dead or its disable stuck | high | none needed in the circuit | `curvdelta` bench: VREF in mode 00 less VREF in mode 11, TPIN unloaded; rows curv_lift_hot (2.5 to 5.0 mV at 125 °C) and curv_lift_trim (±0.1 mV at 27 °C) at every corner | met: 4.06 to 4.19 mV at 125 °C and 0.009 to 0.020 mV at 27 °C | signoff run |
| 3 start-up could only sense VBER, so mode 10 would fire it | high | vref_core brings node A out on its port VBE and vref_curv brings out PSNS; both go to vref_start only, and VBER goes to the test mux only | `tpinvbe` (mode 00 to 10 to 00 with TPIN at 0 V) | met: VREF stays within its 0.5% band at all nine points | signoff run |
| 4 no bench reads the base-emitter node on the test pin | medium | none needed in the circuit | `tpinvbe` at every corner and -40, 27, 125 °C (row tpin_vbe: TPIN against the unloaded replica within 1 mV after 1 ms) | met: 0.10 to 0.42 mV at all nine points | signoff run |

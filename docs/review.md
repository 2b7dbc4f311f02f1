# Design review table

The plan was reviewed twice before the first circuit. Each finding below names the test or run that covers it in this project, its result so far and where the result is recorded. Every figure here is from the schematic (no block is drawn yet). "signoff run" means the project's whole sign-off run, `signoff run signoff/vref.toml`, whose figures land in `build/signoff/vref/report.json`. A figure marked "patched R" comes from a command bench that restores res_xhigh_po's body temperature coefficient (see the README, Simulation models).

## First review (findings DR1 to DR10)

| finding | severity | fix in the circuit | test or run | result | recorded |
|---|---|---|---|---|---|
| DR1 input-pair offset budget 3x too small | high | pair of 8 + 8 pfet_01v8_lvt units, 4,800 µm² a side | `trim` over 30 fixed-seed samples (rows spread_untrimmed, spread_trimmed) | not met: the core mirror legs dominate the spread, see signoff/pending. The sensitivity run that prints each block's share of σ has not been run. | signoff run, signoff/pending |
| DR2 unfolded first stage breaks line, PSRR and hot operation | high | folded first stage with VDD-referenced cascoded PMOS loads, PMOS common-source second stage | `amp` deck at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C (rows amp_gain, amp_supply, pair_vsd); `line` and `psrr` rows at the same nine points | met: gain 136 dB or more, supply sensitivity under 2 µV, pair VSD 0.20 V or more; line and psrr met | signoff run |
| DR3 R1's trim switches nearly off at slow_cold | high | switched shunts: each segment of R1 is shunted by an xhigh_po resistor in series with an lvt transmission gate whose nfet body sits on its source (deep n-well), the resistor at least 100x the gate's on-resistance | `codes` bench: all 32 codes at each corner and -40, 27, 125 °C (rows trim_step_min, trim_step_max); `tc` at codes 0, 15, 16 and 31 | codes: see signoff run. `tc` at fixed codes: not yet run | signoff run |
| DR4 start-up releases inside the Banba false window | high | the start-up compares node A with its own PNP at about 1/10 of Q1's current and releases only above it; the PTAT cell's kick compares the cell's emitter (PSNS) with the same PNP | `startup` from the dead state at all nine points (rows settle, start_ptat); planted fault startup_kick_cut | met at all nine points; the fault fails settle. The 30-seed start-up runs at slow_cold and fast_hot have not been run. | signoff run |
| DR5 mode 10 can knock the core into its false state | high | TPIN reads VBER, a replica leg with its own PNP and R2 copy; node A goes only to the start-up | `tpinvbe` bench: 00 to 10 to 00 with TPIN starting at 0 V, at all nine points (rows tpin_vbe, mode10_recover) | met: VREF moves under 5 µV and never leaves its 0.5% band | signoff run |
| DR6 benches would pass on a dead circuit | high | every whole-circuit bench prints VREF and PTAT and withholds its figure unless VREF is within 3% of 0.750 V and PTAT lies between 0.1 and 0.6 V (1 V in the command benches) | planted fault startup_kick_cut (fails spec:settle); the guard withholds `psrr`, `line`, `tc` figures in the dead runs met while designing | met: the fault is caught | signoff run |
| DR7 the trim row measured a VREF production can't trim | high | the `trim` bench trims as production does: TPIN in mode 11 into 100 MΩ ∥ 50 pF, aim 0.750 V × (1 − R3/100 MΩ), then scores VREF in mode 00 | `trim` at every corner (row function) and over 30 samples (spread_trimmed) | met at every corner; spread_trimmed not met because the untrimmed spread exceeds the trim range (DR1) | signoff run |
| DR8 the phase-margin rule could not reach 55° | medium | capacitor across each R2A (compensated taps), cascoded mirror, Miller compensation with a nulling resistor | `loop` (Tian's probe at the amplifier's output) at all nine points (row phase_margin) | met, 56.6° at the worst point; the tap capacitors are 1.8 pF, well under 3x the pair's gate capacitance, so the tap pole still costs phase | signoff run |
| DR9 the TC split was optimistic | medium | knee set by 1.5 V_PTAT against a matched replica device whose gate is the PTAT cell's own VBE, so the threshold cancels; MC starves the branch when cold | `tc` at every corner (row tc); `curvdelta` at 125 °C and 27 °C at every corner (rows curv_lift_hot, curv_lift_trim) | met (patched R); the run with MNL at ±3σ threshold has not been run | signoff run |
| DR10 test-mux switches in the dead zone; kit's resistor TC misquoted | medium | lvt and isolated-body switches, T-switch for VREF with a long TPIN-side device; the kit's body tc1 of -2.47e-3/K is restored in the command benches | `mux` deck at every corner and temperature (rows mux_ron_ptat, mux_ron_vber, mux_ron_vref, mux_leak, mux_decode) | met: on-resistance 6.2 kΩ at most, VREF leakage 0.07 nA at most | signoff run |

## Second review (cases 1 to 4)

| case | severity | fix | test or run | result | recorded |
|---|---|---|---|---|---|
| 1 dropping the resistors' temperature coefficient hides drift in VREF | high | `scripts/xhigh_tc.py` writes the kit's res_xhigh_po with tc1 and tc2 applied to the body through temper; R1 and the knee were balanced with it | `tc` and `trim` command benches load the patched model (row tc) | met (patched R). The plain decks run through signoff keep the kit's model as ngspice reads it, because signoff loads the kit's models ahead of the project's: listed in signoff/pending with reason 'tool:' | signoff run, signoff/pending |
| 2 every row passes with the correction dead or its disable stuck | high | none needed in the circuit | `curvdelta` bench: VREF in mode 00 less VREF in mode 11, TPIN unloaded; rows curv_lift_hot (2.5 to 5.0 mV at 125 °C) and curv_lift_trim (±0.1 mV at 27 °C) at every corner | met | signoff run |
| 3 start-up could only sense VBER, so mode 10 would fire it | high | vref_core brings node A out on its port VBE and vref_curv brings out PSNS; both go to vref_start only, and VBER goes to the test mux only | `tpinvbe` (mode 00 to 10 to 00 with TPIN at 0 V) | met: no disturbance of VREF | signoff run |
| 4 no bench reads the base-emitter node on the test pin | medium | none needed in the circuit | `tpinvbe` at every corner and -40, 27, 125 °C (row tpin_vbe: TPIN against the unloaded replica within 1 mV after 1 ms) | met | signoff run |

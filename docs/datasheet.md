# cavern-vref datasheet

cavern-vref is a trimmable, curvature-corrected bandgap reference for SKY130. It gives VREF = 0.750 V into 10 pF from a 1.62 to 1.98 V supply over -40 to 125 °C, after one trim at 27 °C. The tables of figures are written by `scripts/docs.py` from the last sign-off runs; each names its commit and says whether a figure comes from the model, from schematics with the drawn leaves (the PNP array, the resistor array and the input pair) extracted, or from a drawn leaf's extraction alone.

## Operation

A current-mode (Banba) core sets one current in every leg of a cascoded PMOS mirror. Each matched leg (node A, node B and VREF) is an 800 µm² lvt device over about 0.3 V of xhigh_po degeneration, so that a leg's error follows the ratio of its degeneration resistor rather than the devices' thresholds:

    I = VBE / R2 + VT · ln 8 / R1
    VREF = R3 · I + R3 · INL

VBE is node A, nine pnp_05v5 units in parallel at the mirror current. Node B carries R1 in series with 72 such units, so the difference of the two base-emitter voltages across R1 is VT · ln 8. Nine units rather than one cut the PNPs' own mismatch to a third: it tilts VREF without moving its value at 27 °C, so no trim at 27 °C can read it, and with one unit it was the largest part of the spread of TC after trim (docs/population.md). R2 shunts each node, and the error amplifier holds the two R2 taps at 3/4 of the node voltages equal. Its input pair is large (8 + 8 lvt units, 4,800 µm² a side) because its offset reaches VREF multiplied by about 10. R3 is R3's fixed part, 0.581 of R2, in series with the output trim's six segments (vref_otrim), about 24 kΩ of them at the mid code; together they bring VREF to 0.750 V. R1, R2 and R3 are 5.73 µm res_xhigh_po units in one interdigitated array (vref_res), so VREF depends on their ratios only. The legs' degeneration resistors are in vref_mirror, a schematic leaf, beside the devices they degenerate: drawn in the array they coupled the supply into the taps (see Design failures).

The first-order curve falls at both ends. The curvature generator adds INL into VREF above a knee near 50 °C. A PTAT node from the generator's own PTAT cell drives an lvt NMOS against a matched replica, so the knee does not depend on the threshold. Another device starves the branch when cold. The lift at 125 °C and at 27 °C is in the table (rows curv_lift_hot and curv_lift_trim).

The start-up compares node A with its own PNP, fed at a quarter of the start-up's bias: 1/38 of Q1's current at tt and 1/29 at ff, 1.98 V, -40 °C, so with Q1 of nine units its current density is 4.2 and 3.2 times the reference's. It pulls the mirror's gate line down and lifts node A until node A has passed it. A second comparison against the same PNP releases the PTAT cell once its own emitter shows current. Running, node A sits above the reference by VT · ln of that density ratio, about 37 mV at tt and 23 mV at ff, 1.98 V, -40 °C (arithmetic from the currents; 68 to 137 mV were measured while Q1 was one unit, `startup` deck, schematics, commit 79c651d). Each comparator's input offset is 1.5 to 1.7 mV σ by the kit's coefficients, so the least release margin is about 14 σ, and the `startup_offset` bench shows that the circuit starts and every kick lets go with 10 mV (6 σ) on both comparators' reference inputs at the nine points (rows settle_offset, start_ptat_offset, kick_off_offset; settle 24.7 to 43.2 µs, commit 6a98ee3, drawn leaves extracted). Because the degenerated legs cap the core's current while it starts, the start-up also drives a few µA into the amplifier's bias line until a long NMOS like the bias stack's sees it conduct. Once the circuit runs, the kick devices are off, and the start-up draws 0.49 µA at tt, 27 °C in five branches: its bias, the reference PNP, the two comparator tails and the bias line's detector (commit 79c651d).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 0.750 V into 10 pF; output resistance R3, about 0.36 MΩ |
| TPIN | output | test pin, for a tester's 100 MΩ ∥ 50 pF |
| TRIM4..TRIM0 | input | trim code at 0 to VDD logic levels; code 16 is mid, and VREF rises with the code |
| TM1, TM0 | input | test mode |
| OTRIM5..OTRIM0 | input | output trim code at 0 to VDD logic levels; code 32 is mid, VREF rises with the code, about 0.062% a step (-1.98 to +1.91% at tt, 27 °C: `codes` bench, CI sign-off run of commit cb941b1, core extracted) |

| TM1 TM0 | TPIN | curvature correction |
|---|---|---|
| 00 | open | on |
| 01 | PTAT node | on |
| 10 | VBER, a replica of node A on its own PNP and R2 copy | on |
| 11 | VREF | off |

Mode 10 reads a replica so that the test pin's 50 pF never loads node A, which the start-up senses. Mode 11 turns the correction off, which moves VREF at 27 °C by no more than row curv_lift_trim allows (±0.1 mV).

Entering mode 10 with TPIN at 0 V moves VREF by 0.0098 to 0.0124 mV up to 200 µs after the return to mode 00 (row mode10_bump, ≤ 1 mV; `tpinvbe` bench at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C, commit 45d7bba, schematic leaves with the drawn leaves extracted). Entering mode 11 with TPIN at 0 V shares VREF's 10 pF with the tester's 50 pF, so VREF falls to 0.10 to 0.13 V and R3 then charges both. TPIN comes within 0.01% of its final value 168 to 229 µs after the mode's edge (`mode11` bench at the nine points, commit 6a98ee3, drawn leaves extracted, a plain deck without the resistor body's temperature coefficient; with it R3, and so this wait, is longer at -40 °C); with Q1 of one unit it took 150 to 206 µs and VREF 150 to 205 µs (commit 45d7bba). The tester waits 300 µs after selecting mode 11 before it reads TPIN (row mode11_settle). The `trim` bench reads TPIN in mode 11 as a DC operating point, which is a fully settled reading, so its results hold for a tester only after this wait.

## Electrical characteristics

Conditions: tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C, and each at -40, 27 and 125 °C where the row asks, VREF into 10 pF. Samples are 30 fixed-seed mismatch draws at tt. The TC rows come from the command bench `tc`, which loads res_xhigh_po with its body temperature coefficient restored; ngspice drops that coefficient from the kit's model, and silicon keeps it. The bench trims each sample at 27 °C as production does, then reads VREF every 5 °C from -40 to 125 °C in one DC sweep of temperature and at 27 °C as an operating point; on one circuit the sweep reads within 0.3 µV of operating points solved afresh at each temperature (`make tc-grid-check`, see the design review table).

<!-- generated by scripts/docs.py (electrical) from the sign-off run of commit cb941b1: edit the script, not this table -->
Run build/signoff/vref: verdict OPEN. Run build/signoff/vref_layout: verdict OPEN.

Corners: tt is tt, 1.8 V, 27 °C; slow_cold is ss, 1.62 V, -40 °C, res and cap high; fast_hot is ff, 1.98 V, 125 °C, res and cap low.

| row | parameter | condition | limit | result | worst at | status | source |
|---|---|---|---|---|---|---|---|
| `function_tt` | whole circuit, mid trim code, 27 °C | tt | ±0.5% | 0.195% | 0.195% at tt | met | schematic, core extracted |
| `function` | whole circuit at the corner's process and supply, trimmed once at 27 °C | every corner | ±0.2% | -0.0403 to 0.04768% (3 points) | 0.04768% at slow_cold | met | schematic, core extracted |
| `tc` | box method, -40 to 125 °C, after a single trim at 27 °C | every corner | ≤ 30 ppm/°C | 7.672 to 9.375 ppm/°C (3 points) | 9.375 ppm/°C at slow_cold | met | schematic, core extracted |
| `tc_mismatch` | box method after a single trim at 27 °C, mean + 3 σ over mismatch | tt, 30 samples | mean + 3σ: ≤ 15 ppm/°C (stretch) | 3.358 to 19.32 ppm/°C (mean ∓ 3σ) | 19.32 ppm/°C at tt, 3sigma of 30 samples | stretch, missed | schematic, core extracted |
| `spread_untrimmed` | 27 °C, mid trim code | tt, 30 samples | mean ± 3σ: ±1.5% | -0.9861 to 1.159% (mean ∓ 3σ) | 1.159% at tt, 3sigma of 30 samples | met | schematic, core extracted |
| `spread_trimmed` | 27 °C, every sample after its trim | tt, 30 samples | ±0.2% | -0.02854 to 0.04381% (30 samples) | 0.04381% at tt sample 1 | met | schematic, core extracted |
| `psrr` | rejection of supply ripple at 10 kHz on VREF | every corner, -40, 27, 125 °C | ≥ 45 dB | 48.58 to 61.63 dB (9 points) | 48.58 dB at fast_hot, 125 °C | met | schematic, core extracted |
| `psrr_stretch` | rejection of supply ripple at 10 kHz on VREF | every corner, -40, 27, 125 °C | ≥ 60 dB (stretch) | 48.58 to 61.63 dB (9 points) | 48.58 dB at fast_hot, 125 °C | stretch, missed | schematic, core extracted |
| `line` | largest change of VREF while the supply moves from 1.62 to 1.98 V | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.013 to 0.158 mV (9 points) | 0.158 mV at fast_hot, 125 °C | met | schematic, core extracted |
| `idd` | supply current of the whole circuit, taken from a transient after start-up | tt | ≤ 30 µA | 20.12 µA | 20.12 µA at tt | met | schematic, core extracted |
| `phase_margin` | phase margin of the reference loop, broken at the error amplifier's output | every corner, -40, 27, 125 °C | ≥ 55° | 62.45 to 87.3° (9 points) | 62.45° at fast_hot, 125 °C | met | schematic, core extracted |
| `settle` | from the end of a 10 µs supply ramp until VREF stays within 0.5% of its final value | every corner, -40, 27, 125 °C | ≤ 100 µs | 25.19 to 43.44 µs (9 points) | 43.44 µs at slow_cold, -40 °C | met | schematic, core extracted |
| `start_ptat` | the curvature generator's self-biased PTAT cell has started | every corner, -40, 27, 125 °C | ≥ 0.1 V | 0.2649 to 0.4514 V (17 points) | 0.2649 V at fast_hot, -40 °C | met | schematic, core extracted |
| `test_pin` | TPIN in PTAT mode, 1 ms after selection, into 100 MΩ ∥ 50 pF, against the unloaded PTAT node | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.2309 to 0.6025 mV (9 points) | 0.6025 mV at slow_cold, 125 °C | met | schematic, core extracted |
| `model` | Verilog-A model against the transistors (extracted where drawn), worst temperature point of the sweep | every corner | ≤ 1 mV | 0.329 to 0.4013 mV (3 points) | 0.4013 mV at slow_cold | met | model against schematic, core extracted |
| `logic_bench` | self-checking bench of the trim and test register | tt | ≤ 0 | 0 | 0 at tt | met | RTL in Icarus |
| `logic_reset` | outputs that are unknown after reset, in Icarus | tt | ≤ 0 | 0 | 0 at tt | met | RTL in Icarus |
| `slack_setup_slow` | worst setup slack at the slow corner with a 5% derate, routed | tt | ≥ 0 ns | 13.16 ns | 13.16 ns at tt | met | routed netlist in OpenSTA |
| `slack_hold_slow` | worst hold slack at the slow corner with a 5% derate, routed | tt | ≥ 0 ns | 0.9278 ns | 0.9278 ns at tt | met | routed netlist in OpenSTA |
| `slack_setup_fast` | worst setup slack at the fast corner with a 5% derate, routed | tt | ≥ 0 ns | 15.03 ns | 15.03 ns at tt | met | routed netlist in OpenSTA |
| `slack_hold_fast` | worst hold slack at the fast corner with a 5% derate, routed | tt | ≥ 0 ns | 0.2554 ns | 0.2554 ns at tt | met | routed netlist in OpenSTA |
| `route` | routing DRC, antenna and unrouted nets after the stock flow | tt | ≤ 0 | 0 | 0 at tt | met | routed netlist in OpenSTA |
| `start_ptat_max` | the PTAT node after the same ramp is below 0.6 V | every corner, -40, 27, 125 °C | ≤ 0.6 V | 0.2649 to 0.4514 V (17 points) | 0.4514 V at slow_cold, 125 °C | met | schematic, core extracted |
| `kick_off` | the largest of the start-up's four kicks, into node A, GP, SU and IB, 300 µs after the ramp | every corner, -40, 27, 125 °C | ≤ 1 nA | 6.546e-8 to 0.009039 nA (9 points) | 0.009039 nA at fast_hot, 125 °C | met | schematic, core extracted |
| `settle_offset` | settle with +6 σ of input offset on both start-up comparators' reference inputs | every corner, -40, 27, 125 °C | ≤ 100 µs | 24.69 to 43.23 µs (9 points) | 43.23 µs at slow_cold, -40 °C | met | schematic, core extracted |
| `start_ptat_offset` | the PTAT node after the same ramp with the same offsets | every corner, -40, 27, 125 °C | 0.1 to 0.6 V | 0.2649 to 0.4514 V (18 points) | 0.4514 V at slow_cold, 125 °C | met | schematic, core extracted |
| `kick_off_offset` | the largest of the four kicks 300 µs after the ramp with the same offsets | every corner, -40, 27, 125 °C | ≤ 1 nA | 6.55e-8 to 0.009039 nA (9 points) | 0.009039 nA at fast_hot, 125 °C | met | schematic, core extracted |
| `curv_phase_margin` | phase margin of the PTAT cell's forcing loop, Middlebrook's probe between the amplifier's output and the mirror gate line SU, the whole reference running | every corner, -40, 27, 125 °C | ≥ 55° | 83.12 to 84.49° (9 points) | 83.12° at slow_cold, 125 °C | met | schematic, core extracted |
| `tpin_vbe` | TPIN in base-emitter mode (10), 1 ms after selection, into 100 MΩ ∥ 50 pF, against the unloaded replica node | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.1922 to 0.6693 mV (9 points) | 0.6693 mV at fast_hot, 125 °C | met | schematic, core extracted |
| `mode10_bump` | VREF's largest move from its value in mode 00, from the entry into mode 10 with the test pin at 0 V to 200 µs after the return to 00 | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.0095 to 0.0133 mV (9 points) | 0.0133 mV at slow_cold, -40 °C | met | schematic, core extracted |
| `mode11_settle` | the tester's wait after selecting mode 11 | every corner, -40, 27, 125 °C | ≤ 300 µs | 168.2 to 229.1 µs (9 points) | 229.1 µs at slow_cold, 125 °C | met | schematic, core extracted |
| `curv_lift_hot` | VREF in mode 00 less VREF in mode 11 at 125 °C, test pin unloaded | every corner, 125 °C | 2.5 to 5 mV | 4.522 to 4.678 mV (3 points) | 4.678 mV at fast_hot, 125 °C | met | schematic, core extracted |
| `curv_lift_trim` | the same difference at the trim temperature | every corner, 27 °C | ±0.1 mV | 0.0211 to 0.0242 mV (3 points) | 0.0242 mV at fast_hot, 27 °C | met | schematic, core extracted |
| `trim_step_min` | smallest step of VREF from one trim code to the next, all 32 codes in mode 00 | every corner | ≥ 0.08% | 0.1014 to 0.1702% (3 points) | 0.1014% at slow_cold | met | schematic, core extracted |
| `trim_step_max` | largest step of VREF from one trim code to the next, at the corner's own temperature, where no trim is made | every corner | ≤ 0.18% (stretch) | 0.1228 to 0.2088% (3 points) | 0.2088% at fast_hot | stretch, missed | schematic, core extracted |
| `trim_span_down` | VREF at code 0 against code 16 at the corner's own temperature, where no trim is made | every corner | ≤ -1.8% (stretch) | -2.941 to -1.728% (3 points) | -1.728% at slow_cold | stretch, missed | schematic, core extracted |
| `trim_span_up` | VREF at code 31 against code 16 at the corner's own temperature, where no trim is made | every corner | ≥ 1.8% (stretch) | 1.773 to 3.032% (3 points) | 1.773% at slow_cold | stretch, missed | schematic, core extracted |
| `trim_step_min_at_trim` | smallest step at the trim temperature, 27 °C, at the slow and fast corners' process and supply | slow_cold, fast_hot, 27 °C | ≥ 0.08% | 0.1298 to 0.1299% (2 points) | 0.1298% at fast_hot, 27 °C | met | schematic, core extracted |
| `trim_step_max_at_trim` | largest step at the trim temperature | slow_cold, fast_hot, 27 °C | ≤ 0.18% | 0.1581 to 0.1588% (2 points) | 0.1588% at fast_hot, 27 °C | met | schematic, core extracted |
| `trim_span_down_at_trim` | code 0 against code 16 at the trim temperature | slow_cold, fast_hot, 27 °C | ≤ -1.8% | -2.227 to -2.22% (2 points) | -2.22% at slow_cold, 27 °C | met | schematic, core extracted |
| `trim_span_up_at_trim` | code 31 against code 16 at the trim temperature | slow_cold, fast_hot, 27 °C | ≥ 1.8% | 2.285 to 2.295% (2 points) | 2.285% at slow_cold, 27 °C | met | schematic, core extracted |
| `otrim_step_min` | smallest step of VREF from one output trim code to the next, all 64 codes at PTAT code 16, mode 00, at the trim temperature | every corner, 27 °C | ≥ 0.03% | 0.05845 to 0.05885% (3 points) | 0.05845% at slow_cold, 27 °C | met | schematic, core extracted |
| `otrim_step_max` | largest step of the output trim at the trim temperature | every corner, 27 °C | ≤ 0.095% | 0.0695 to 0.0717% (3 points) | 0.0717% at slow_cold, 27 °C | met | schematic, core extracted |
| `otrim_span_down` | VREF at output code 0 against code 32 at the trim temperature | every corner, 27 °C | ≤ -1.8% | -1.976 to -1.975% (3 points) | -1.975% at slow_cold, 27 °C | met | schematic, core extracted |
| `otrim_span_up` | VREF at output code 63 against code 32 at the trim temperature | every corner, 27 °C | ≥ 1.8% | 1.903 to 1.906% (3 points) | 1.903% at slow_cold, 27 °C | met | schematic, core extracted |
| `tc_every_die` | box method after each sample's own trim at 27 °C, every one of the locked 30 samples | tt, 30 samples | ≤ 30 ppm/°C | 8.208 to 19.53 ppm/°C (30 samples) | 19.53 ppm/°C at tt sample 2 | met | schematic, core extracted |
| `tc_otrim_ends` | box method with the output trim held at code 0 and at code 63, PTAT code 16 | every corner | ≤ 30 ppm/°C | 8.068 to 9.828 ppm/°C (6 points) | 9.828 ppm/°C at slow_cold ocode=0 | met | schematic, core extracted |
| `psrr_otrim_ends` | rejection of supply ripple at 10 kHz on VREF with the output trim at code 0 and at code 63, at each corner's own temperature | every corner | ≥ 45 dB | 48.33 to 55.57 dB (6 points) | 48.33 dB at fast_hot ocode=63 | met | schematic, core extracted |
| `line_otrim_ends` | largest change of VREF while the supply moves from 1.62 to 1.98 V with the output trim at code 0 and at code 63, at each corner's own temperature | every corner | ≤ 1 mV | 0.019 to 0.235 mV (6 points) | 0.235 mV at fast_hot ocode=63 | met | schematic, core extracted |
| `amp_gain` | error amplifier's DC gain, its output held as far under its supply as the whole reference, running beside it, holds GP under VDD, and its bias a copy of that reference's IBA current | every corner, -40, 27, 125 °C | ≥ 80 dB | 138.8 to 143.9 dB (9 points) | 138.8 dB at slow_cold, -40 °C | met | schematic, core extracted |
| `amp_supply` | error amplifier's input-referred change as its own supply moves from 1.62 to 1.98 V, taken small-signal at the running reference's operating point | every corner, -40, 27, 125 °C | ≤ 29 µV | 0.09237 to 2.177 µV (9 points) | 2.177 µV at slow_cold, -40 °C | met | schematic, core extracted |
| `pair_vsd` | source-drain voltage of the input pair, smaller side, at the running reference's GP and IBA | every corner, -40, 27, 125 °C | ≥ 0.15 V | 0.2374 to 1.052 V (9 points) | 0.2374 V at fast_hot, 125 °C | met | schematic, core extracted |
| `amp_idd` | error amplifier's supply current, its bias included, with the bias that the running reference's IBA leg gives it | every corner | ≤ 6 µA | 4.564 to 6.462 µA (3 points) | 6.462 µA at fast_hot | missed, pending | schematic, core extracted |
| `ctrl_load` | VREF after the register, the flow's netlist as transistors, loads code 31 with one ld pulse at 50 MHz, against VREF at reset (code 16), the output code at 32 in both | every corner, 27 °C | ≥ 1.8% | 2.282 to 2.294% (3 points) | 2.282% at slow_cold, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `ctrl_otrim` | VREF with the output code at 63, loaded by the register with code 31, against VREF after a later load returns the output code alone to 32 | every corner, 27 °C | ≥ 1.5% | 1.903 to 1.907% (3 points) | 1.903% at slow_cold, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `ctrl_bits` | register outputs, all thirteen, not within 10% of VDD of their rail | every corner, 27 °C | ≤ 0 | 0 (all 3 points) | 0 at tt, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `ctrl_tpin` | TPIN less VREF 80 µs after the register loads mode 11 | every corner, 27 °C | ±1 mV | -0.3967 to -0.08931 mV (3 points) | -0.3967 mV at slow_cold, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `model_vdd` | Verilog-A model against the transistors at the supply's two ends, 1.62 and 1.98 V, trimmed at the corner's supply, mode 00, worst point of the 15 °C grid | every corner | ≤ 1 mV | 0.3568 to 0.54 mV (3 points) | 0.54 mV at slow_cold | met | model against schematic, core extracted |
| `model_tpin01` | Verilog-A model against the transistors on TPIN in mode 01, the PTAT node through the mux into the tester's 100 MΩ, trimmed, worst point of the 15 °C grid | every corner | ≤ 1 mV | 0.05961 to 0.1183 mV (3 points) | 0.1183 mV at slow_cold | met | model against schematic, core extracted |
| `model_otrim` | Verilog-A model against the transistors at the output trim's two ends, codes 0 and 63 at PTAT code 16, mode 00, worst point of the 15 °C grid | every corner | ≤ 1 mV | 0.4689 to 0.5868 mV (3 points) | 0.5868 mV at fast_hot | met | model against schematic, core extracted |
<!-- end of generated table -->
<!-- generated by scripts/docs.py (blockrows) from the sign-off run of commit cb941b1: edit the script, not this table -->
Rows on each block alone: the project's block benches, and the drawn leaves on their extraction.

| row | parameter | condition | limit | result | worst at | status | source |
|---|---|---|---|---|---|---|---|
| `mux_ron_ptat` | test mux on-resistance, PTAT switch at 0.46 V | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 0.898 to 3.09 kΩ (9 points) | 3.09 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_ron_vber` | test mux on-resistance, base-emitter switch at 0.8 V | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 0.7127 to 2.999 kΩ (9 points) | 2.999 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_ron_vref` | test mux on-resistance, VREF T-switch at 0.75 V | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 2.282 to 9.681 kΩ (9 points) | 9.681 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_leak` | leakage out of VREF through the open T-switch, test pin at either rail | every corner, -40, 27, 125 °C | ≤ 0.3 nA | 9.368e-7 to 0.06578 nA (9 points) | 0.06578 nA at fast_hot, 125 °C | met | schematic |
| `mux_decode` | test modes that select the wrong switch or the wrong correction enable | every corner | ≤ 0 | 0 (all 3 points) | 0 at tt | met | schematic |
| `curv_idd` | curvature generator's supply current, its share of the supply-current budget | tt | ≤ 4 µA | 3.88 µA | 3.88 µA at tt | met | schematic |
| `dvbe_err` | ΔVBE of the array at equal emitter currents against VT ln 8 | every corner, -40, 27, 125 °C | -2 to 4% | 1.242 to 1.467% (9 points) | 1.467% at slow_cold, -40 °C | met | extracted |
| `dvbe_sigma` | σ of the array's ΔVBE under mismatch | tt, 30 samples, -40, 27, 125 °C | σ: ≤ 0.48% | 0.04477 to 0.0716% (3 samples) | 0.0716% at tt, -40 °C, sigma of 30 samples | met | extracted |
| `tap_match` | σ of node A's tap ratio against node B's under mismatch | tt, 30 samples, -40, 27, 125 °C | σ: ≤ 0.041% | 0.02069% (all 3 samples) | 0.02069% at tt, 125 °C, sigma of 30 samples | met | extracted |
| `tap_nominal` | tap ratio of node A's R2 against node B's, 0.7 V on each, without mismatch | every corner, -40, 27, 125 °C | ±1% | -6.535e-11 to 2.489e-11% (9 points) | -6.535e-11% at fast_hot, -40 °C | met | extracted |
| `r3_r2` | R3's fixed part over R2 from the currents, 0.75 V on R3 (R3E on 0 V), 0.7 V on R2 | every corner, -40, 27, 125 °C | 0.578 to 0.584 | 0.581 to 0.5811 (9 points) | 0.5811 at fast_hot, 27 °C | met | extracted |
| `pair_balance` | drain-current balance without mismatch, gates at 0.5 V, drains at 0.25 V, 0.7 µA tail | every corner, -40, 27, 125 °C | ±1% | -3.965e-9 to 7.93e-9% (9 points) | 7.93e-9% at tt, 27 °C | met | extracted |
| `pair_offset` | σ of the input offset under mismatch, INP less INN where the drain currents balance | tt, 30 samples, -40, 27, 125 °C | σ: ≤ 0.18 mV | 0.2143 to 0.2153 mV (3 samples) | 0.2153 mV at tt, 125 °C, sigma of 30 samples | missed, pending | extracted |

DRC passed: vref_bjt no violation; vref_pair no violation; vref_res no violation. LVS passed: vref_bjt 121 devices and 4 ports match; vref_pair 16 devices and 6 ports match; vref_pair/port_order as the configuration's ports; vref_res 76 devices and 8 ports match.
<!-- end of generated table -->
<!-- generated by scripts/docs.py (pending) from the sign-off run of commit cb941b1: edit the script, not this table -->
Rows and parts not met or not built yet (`signoff/pending`, reasons shortened):

| pending | reason |
|---|---|
| `xhigh_tc_plain_decks` | tool: ngspice keeps the first .subckt of a name without a word, and signoff's header, which includes the … |
| `vref_layout:spec:pair_offset` | the input pair's offset sigma is 0.214 to 0.215 mV at tt, -40, 27 and 125 degC (30 samples, extracted … |
| `vref:spec:amp_idd` | the error amplifier draws 4.56 to 6.46 uA with the bias that the core's IBA leg gives it (0.87 to 1.20 uA) … |
| `population_bands` | the make fresh run's figures lie inside the model's band for 100 dies on 2 to 3 of 8 (none above 30 ppm/degC … |
<!-- end of generated table -->



The trim rows at the corners' own temperatures are stretch rows: the trim moves the PTAT term only, whose share of VREF grows from 0.35 at -40 °C to 0.60 at 125 °C. The trim is made at 27 °C, where the rows gate; at the corners' own temperatures they are printed as stretch rows.

The unmet rows and every part not built yet are listed, with their reasons, in `signoff/pending`.

## Area

<!-- generated by scripts/docs.py (area) from the sign-off run of commit cb941b1: edit the script, not this table -->
Run build/signoff/vref: verdict OPEN. Run build/signoff/vref_layout: verdict OPEN.

| leaf | drawn | area | from |
|---|---|---|---|
| vref_mirror | no | 74,216 µm² | estimate: 29,687 µm² of devices × 2.5 |
| vref_bjt | yes | 5,055 µm² | `vref_bjt.area_um2` of the layout run |
| vref_res | yes | 129,069 µm² | `vref_res.area_um2` of the layout run |
| vref_trim | no | 2,266 µm² | estimate: 907 µm² of devices × 2.5 |
| vref_otrim | no | 4,168 µm² | estimate: 1,667 µm² of devices × 2.5 |
| vref_aux | no | 37,504 µm² | estimate: 15,002 µm² of devices × 2.5 |
| vref_pair | yes | 16,521 µm² | `vref_pair.area_um2` of the layout run |
| vref_amp | no | 41,035 µm² | estimate: 16,414 µm² of devices × 2.5 |
| vref_curv | no | 8,447 µm² | estimate: 3,379 µm² of devices × 2.5 |
| vref_start | no | 1,948 µm² | estimate: 779 µm² of devices × 2.5 |
| vref_tmux | no | 190 µm² | estimate: 76 µm² of devices × 2.5 |
| total |  | 320,420 µm² | partly estimated |

A schematic leaf's estimate is the sum of its devices' areas (MOS w·l·nf·m plus ad and as, xhigh_po w·l plus 2.2 µm heads at each end, MIM w·l, the kit's fixed PNP cells) times 2.5 for routing and spacing.
<!-- end of generated table -->

Each drawn area is `CELL.area_um2` from `signoff run signoff/vref_layout.toml`. The schematic leaves are not drawn yet, so their areas and the total are estimates. The register (`vref_ctrl`) is not counted: its area is the flow's die in `build/flow`.

![vref_bjt](img/vref_bjt.png) ![vref_pair](img/vref_pair.png)

![vref_res](img/vref_res.png)

The drawn leaves, from their GDS by `scripts/layout_png.py`.

## Trim

The production tester trims each die once at 27 °C, by the output trim alone; the PTAT code stays at 16, the code at which the circuit without mismatch has its least box TC at all three corners (8.1, 9.4 and 7.8 ppm/°C at tt, slow_cold and fast_hot; codes 15 and 17 give 9.9 to 11.5; `tc_code`, schematics, commit ff16fb3):

1. Power the die up and load PTAT code 16, output code 32 and mode 11 in one register load, so that TPIN reads VREF through the T-switch into the tester's 100 MΩ ∥ 50 pF. Wait 300 µs (row mode11_settle: TPIN within 0.01% of its final value after 168 to 229 µs at the nine points, without the resistor body's temperature coefficient).
2. Aim at 0.750 V × (1 − 365 kΩ / 100 MΩ) = 0.74726 V, since the source behind TPIN (R3 with the output trim at its mid code, 0.36 MΩ, and the T-switch, about 5 kΩ) and the tester's input divide VREF.
3. Read TPIN. The output code whose predicted reading lies nearest the aim follows from that reading and the step table, each output bit's share of VREF (0.0617, 0.1230, 0.2445, 0.4912, 0.9861 and 1.9761% for OTRIM0 to OTRIM5, fitted to all 64 codes by the `codes` bench at tt, 27 °C).
4. Load that output code (mode stays 11), wait 200 µs (ten time constants of R3 into TPIN's 60 pF; estimated, not simulated as a transient), and read TPIN again. If this second reading and the table point to another code, load it, wait and read a third time, and keep whichever of the two read nearer the aim.
5. Load mode 00 with the chosen codes and hold them in the logic that drives the pins.

So a die takes one to three reads (2.06 on average over `make fresh`'s dies: one where the first reading already points to code 32), against six for the PTAT trim's bit-by-bit search. `vref/trimsearch.py` (output_trim) is this procedure; the `trim`, `tc` and `codes` benches run it, as a DC operating point a reading (a fully settled reading, so their results hold for a tester only after the waits above). The PTAT trim keeps its specified span and steps (rows trim_step_*, trim_span_*), and its bit-by-bit search stays in the same file for the model's population.

### Every die after its trim

On 100 mismatch samples of a seed that the project's other runs do not use (`make fresh`: seed 2026, tt, commit bc3a8ad, schematic leaves with the drawn leaves extracted, each sample trimmed as above; `scripts/fresh.py`), the box TC after the trim is at most 19.9 ppm/°C: no die above 30 ppm/°C and 12 above 15, median 11.0, 90th percentile 15.9, mean + 3σ 19.9 ppm/°C. VREF stays within −0.193 to +0.341% of 0.750 V (mean ± 3σ over the dies, the worst temperature at each end) from −40 to 125 °C, and the dies used output codes 16 to 43, so the trim's span (−1.98 to +1.91%) is not reached. The locked 30 samples are held to 30 ppm/°C each by row tc_every_die (8.2 to 19.5 ppm/°C in the CI sign-off run of commit cb941b1), which guards against a return and is not evidence for the population. The model's population over 1,000 dies and its bands for 100 dies are in docs/population.md.

## Model

`model/vref.va` (Verilog-A, compiled by OpenVAF) gives VREF and TPIN against temperature, supply, trim code and test mode. Its equations and the block simulations that fit it are in the README (Model). It is fitted at each corner by the `model` bench and must agree with the whole circuit within 1 mV at every point of the `tc` bench's 15 °C grid after the same trim (row model), at the supply's two ends (row model_vdd), on TPIN in mode 01 (row model_tpin01) and at the output trim's two ends, codes 0 and 63 (row model_otrim). The output trim's bit shares are fitted from R3 and its segments alone, and the replica PNP's area against Q1's from the array. It holds no supply current, start-up or dynamics, so it answers only for settled operating points.

It also carries, for the population, a die's mismatch by its shape and a chopper mode that the circuit does not have (held neutral and low when it is fitted and compared). `make population` runs production's trim and other strategies on the model over 1,000 dies, each die's error drawn group by group from the shape that the group's transistor samples gave on the built design (`make sensitivity`, `make shapes`). With every group at its 95% upper bound, none of 1,000 dies is above 30 ppm/°C (worst 28.9, mean + 3σ 21.5 ppm/°C); at the measured σ, worst 23.0 (docs/population.md, generated on commit 8e98a4c). The model's dies read 1 to 2 ppm/°C better in the bulk than the 100 fresh transistor dies, and 5 of the 8 figures that `make fresh` prints lie outside the model's band for 100 dies (signoff/pending, population_bands), so the model's tail is a guide and the fresh run is the evidence.

## Register

`vref_ctrl` loads the trim code, the test mode and the output trim's code (`otrim[5:0]` to OTRIM5..OTRIM0) on one rising clock edge while `ld` is high, and resets asynchronously to code 16, mode 00 and output code 32. Its inputs must meet the flow's constraint: 4 ns of input delay in a 20 ns period, which leaves the setup slack in the table. The slow rows hold at both ss views at 1.60 V, -40 °C and 100 °C (the kit's hottest slow view): setup slack 13.16 ns cold and 13.50 ns hot, hold slack 0.938 ns cold and 0.928 ns hot; at ff, setup 15.03 ns and hold 0.255 ns; no routing violation (`flow` bench on the routed netlist in OpenSTA, the thirteen-bit register of commit c827f9f). Loading a code moves VREF within about 35 µs, and entering mode 11 with the tester's 50 pF at 0 V pulls VREF down while R3 charges it, with a time constant of about 20 µs (`ctrl` bench at the three corners, 27 °C, schematic leaves with the drawn leaves extracted, tree between commits 652903a and c01596a). Through the register, output code 63 against 32 at code 31 raises VREF by 1.786 to 1.789% (`ctrl` bench, row ctrl_otrim, at tt, slow_cold and fast_hot, 27 °C, every leaf from its schematic, commit 4a047f4).

## Curves

![VREF against temperature after one trim at 27 °C](img/vref_temperature.png)

VREF against temperature after one trim at 27 °C, at each corner (`tc` bench of the CI sign-off run of commit cb941b1, drawn leaves extracted, restored resistor coefficient). The `tc` bench simulates a 15 °C grid and refines each extremum on the 5 °C grid, so the points are those it simulated.

![VREF against the trim code](img/vref_trim.png)

VREF against the trim code at tt, 1.8 V, 27 °C (`codes` bench of the same run).

![the model against the transistors](img/vref_model.png)

The model against the whole circuit after the same trim, at each corner (`model` bench of the sign-off run).

![TC after trim over the model's population](img/vref_population.png)

The box TC after one trim at 27 °C over the model's population of 1,000 dies of the built design, each group's mismatch drawn by the shape measured on it at its measured σ: production's trim (the output trim, PTAT code held at 16) against the specified PTAT trim searched bit by bit on the same dies (`make population`, docs/population.md, generated on commit 8e98a4c).

![VREF of every fresh die after its trim](img/vref_fresh.png)

VREF of each of the 100 fresh dies over temperature after its own trim at 27 °C (`make fresh`, commit bc3a8ad, drawn leaves extracted). The rise above about 50 °C is the curvature correction's knee.

The plots are drawn by `scripts/plots.py` (`make plots`) from the sign-off run's results and the population's record; each names its run in its title.

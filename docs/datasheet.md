# cavern-vref datasheet

cavern-vref is a trimmable, curvature-corrected bandgap reference for SKY130. It gives VREF = 0.750 V into 10 pF from a 1.62 to 1.98 V supply over -40 to 125 °C, after one trim at 27 °C. The tables of figures are written by `scripts/docs.py` from the last sign-off runs; each names its commit and says whether a figure comes from the model, from schematics with the drawn leaves (the PNP array, the resistor array and the input pair) extracted, or from a drawn leaf's extraction alone.

## Operation

A current-mode (Banba) core sets one current in every leg of a cascoded PMOS mirror. Each matched leg (node A, node B and VREF) is an 800 µm² lvt device over about 0.3 V of xhigh_po degeneration, so that a leg's error follows the ratio of its degeneration resistor rather than the devices' thresholds:

    I = VBE / R2 + VT · ln 8 / R1
    VREF = R3 · I + R3 · INL

VBE is node A, one pnp_05v5 at the mirror current. Node B carries R1 in series with eight such PNPs, so the difference of the two base-emitter voltages across R1 is VT · ln 8. R2 shunts each node, and the error amplifier holds the two R2 taps at 3/4 of the node voltages equal. Its input pair is large (8 + 8 lvt units, 4,800 µm² a side) because its offset reaches VREF multiplied by about 10. R3/R2 is 0.626, which brings VREF down to 0.750 V. R1, R2 and R3 are 5.73 µm res_xhigh_po units in one interdigitated array (vref_res), so VREF depends on their ratios only. The legs' degeneration resistors are in vref_mirror, a schematic leaf, beside the devices they degenerate: drawn in the array they coupled the supply into the taps (see Design failures).

The first-order curve falls at both ends. The curvature generator adds INL into VREF above a knee near 50 °C. A PTAT node from the generator's own PTAT cell drives an lvt NMOS against a matched replica, so the knee does not depend on the threshold. Another device starves the branch when cold. The lift at 125 °C and at 27 °C is in the table (rows curv_lift_hot and curv_lift_trim).

The start-up compares node A with its own PNP, fed at a quarter of the start-up's bias: 1/38 of Q1's current at tt and 1/29 at ff, 1.98 V, -40 °C. It pulls the mirror's gate line down and lifts node A until node A has passed it. A second comparison against the same PNP releases the PTAT cell once its own emitter shows current. Running, node A sits 68 to 137 mV above the reference and PSNS 71 to 140 mV, the least at ff, 1.98 V, -40 °C; a dead PTAT cell's emitter, its kick held off, sits at least 164 mV below it. Each comparator's input offset is 1.5 to 1.7 mV σ by the kit's coefficients, so the least release margin is 45 σ, and the `startup_offset` bench shows that the circuit starts and every kick lets go with 10 mV (6 σ) on both comparators' reference inputs (rows settle_offset, start_ptat_offset, kick_off_offset). Because the degenerated legs cap the core's current while it starts, the start-up also drives a few µA into the amplifier's bias line until a long NMOS like the bias stack's sees it conduct. Once the circuit runs, the kick devices are off, and the start-up draws 0.49 µA at tt, 27 °C in five branches: its bias, the reference PNP, the two comparator tails and the bias line's detector. The levels are from the `startup` deck's end point with the nodes kept, at the nine points, schematics, commit 79c651d.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 0.750 V into 10 pF; output resistance R3, about 0.32 MΩ |
| TPIN | output | test pin, for a tester's 100 MΩ ∥ 50 pF |
| TRIM4..TRIM0 | input | trim code at 0 to VDD logic levels; code 16 is mid, and VREF rises with the code |
| TM1, TM0 | input | test mode |

| TM1 TM0 | TPIN | curvature correction |
|---|---|---|
| 00 | open | on |
| 01 | PTAT node | on |
| 10 | VBER, a replica of node A on its own PNP and R2 copy | on |
| 11 | VREF | off |

Mode 10 reads a replica so that the test pin's 50 pF never loads node A, which the start-up senses. Mode 11 turns the correction off, which moves VREF at 27 °C by no more than row curv_lift_trim allows (±0.1 mV).

Entering mode 10 with TPIN at 0 V moves VREF by 0.0098 to 0.0124 mV up to 200 µs after the return to mode 00 (row mode10_bump, ≤ 1 mV; `tpinvbe` bench at tt, slow_cold and fast_hot, each at -40, 27 and 125 °C, commit 45d7bba, schematic leaves with the drawn leaves extracted). Entering mode 11 with TPIN at 0 V shares VREF's 10 pF with the tester's 50 pF, so VREF falls to 0.10 to 0.13 V and R3 then charges both. TPIN comes within 0.01% of its final value 150 to 206 µs after the mode's edge, and VREF 150 to 205 µs after it (`mode11` bench, the same nine points, commit and netlists; slowest at slow_cold, 125 °C). The tester waits 300 µs after selecting mode 11 before it reads TPIN (row mode11_settle). The `trim` bench reads TPIN in mode 11 as a DC operating point, which is a fully settled reading, so its results hold for a tester only after this wait.

## Electrical characteristics

Conditions: tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C, and each at -40, 27 and 125 °C where the row asks, VREF into 10 pF. Samples are 30 fixed-seed mismatch draws at tt. The TC rows come from the command bench `tc`, which loads res_xhigh_po with its body temperature coefficient restored; ngspice drops that coefficient from the kit's model, and silicon keeps it. The bench trims each sample at 27 °C as production does, then reads VREF every 5 °C from -40 to 125 °C in one DC sweep of temperature and at 27 °C as an operating point; on one circuit the sweep reads within 0.3 µV of operating points solved afresh at each temperature (`make tc-grid-check`, see the design review table).

<!-- generated by scripts/docs.py (electrical) from the sign-off run of commit e572d42 with local changes to 7 files: edit the script, not this table -->
Run build/signoff/vref: verdict PASS. Run build/signoff/vref_layout: verdict PASS.

Corners: tt is tt, 1.8 V, 27 °C; slow_cold is ss, 1.62 V, -40 °C, res and cap high; fast_hot is ff, 1.98 V, 125 °C, res and cap low.

| row | parameter | condition | limit | result | worst at | status | source |
|---|---|---|---|---|---|---|---|
| `function_tt` | VREF at mid code against 0.750 V | tt | ±0.5% | 0.1328% | 0.1328% at tt | met | schematic, core extracted |
| `function` | VREF after one trim at 27 °C | every corner | ±0.2% | -0.04797 to 0.08268% (3 points) | 0.08268% at slow_cold | met | schematic, core extracted |
| `tc` | temperature coefficient after trim, box method, -40 to 125 °C | every corner | ≤ 30 ppm/°C | 10.68 to 10.83 ppm/°C (3 points) | 10.83 ppm/°C at slow_cold | met | schematic, core extracted |
| `tc_mismatch` | temperature coefficient after trim under mismatch | tt, 30 samples | mean + 3σ: ≤ 15 ppm/°C (stretch) | -2.172 to 27.73 ppm/°C (mean ∓ 3σ) | 27.73 ppm/°C at tt, 3sigma of 30 samples | stretch, missed | schematic, core extracted |
| `spread_untrimmed` | untrimmed error under mismatch | tt, 30 samples | mean ± 3σ: ±1.5% | -1.001 to 0.8921% (mean ∓ 3σ) | -1.001% at tt, 3sigma of 30 samples | met | schematic, core extracted |
| `spread_trimmed` | error after trim, every sample | tt, 30 samples | ±0.2% | -0.04741 to 0.0784% (30 samples) | 0.0784% at tt sample 12 | met | schematic, core extracted |
| `psrr` | PSRR at 10 kHz | every corner, -40, 27, 125 °C | ≥ 45 dB | 49.88 to 63.28 dB (9 points) | 49.88 dB at slow_cold, 125 °C | met | schematic, core extracted |
| `psrr_stretch` | PSRR at 10 kHz | every corner, -40, 27, 125 °C | ≥ 60 dB (stretch) | 49.88 to 63.28 dB (9 points) | 49.88 dB at slow_cold, 125 °C | stretch, missed | schematic, core extracted |
| `line` | VREF change, supply 1.62 to 1.98 V | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.048 to 0.216 mV (9 points) | 0.216 mV at fast_hot, 125 °C | met | schematic, core extracted |
| `idd` | supply current after start-up | tt | ≤ 30 µA | 22 µA | 22 µA at tt | met | schematic, core extracted |
| `phase_margin` | phase margin of the loop | every corner, -40, 27, 125 °C | ≥ 55° | 64.14 to 88.11° (9 points) | 64.14° at fast_hot, 125 °C | met | schematic, core extracted |
| `settle` | start-up, end of a 10 µs ramp to within 0.5% | every corner, -40, 27, 125 °C | ≤ 100 µs | 23.5 to 41.79 µs (9 points) | 41.79 µs at slow_cold, -40 °C | met | schematic, core extracted |
| `start_ptat` | PTAT node after start-up, least | every corner, -40, 27, 125 °C | ≥ 0.1 V | 0.2649 to 0.4515 V (18 points) | 0.2649 V at fast_hot, -40 °C | met | schematic, core extracted |
| `test_pin` | TPIN against the PTAT node, mode 01, 1 ms | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.2319 to 0.5999 mV (9 points) | 0.5999 mV at slow_cold, 125 °C | met | schematic, core extracted |
| `model` | Verilog-A model against the transistors | every corner | ≤ 1 mV | 0.4719 to 0.5233 mV (3 points) | 0.5233 mV at slow_cold | met | model against schematic, core extracted |
| `logic_bench` | trim and test register, self-checking bench | tt | ≤ 0 | 0 | 0 at tt | met | RTL in Icarus |
| `logic_reset` | register outputs unknown after reset | tt | ≤ 0 | 0 | 0 at tt | met | RTL in Icarus |
| `slack_setup_slow` | setup slack, slow corner | tt | ≥ 0 ns | 13.24 ns | 13.24 ns at tt | met | routed netlist in OpenSTA |
| `slack_hold_slow` | hold slack, slow corner | tt | ≥ 0 ns | 0.9539 ns | 0.9539 ns at tt | met | routed netlist in OpenSTA |
| `slack_setup_fast` | setup slack, fast corner | tt | ≥ 0 ns | 15.06 ns | 15.06 ns at tt | met | routed netlist in OpenSTA |
| `slack_hold_fast` | hold slack, fast corner | tt | ≥ 0 ns | 0.2602 ns | 0.2602 ns at tt | met | routed netlist in OpenSTA |
| `route` | routing DRC, antenna and unrouted nets | tt | ≤ 0 | 0 | 0 at tt | met | routed netlist in OpenSTA |
| `start_ptat_max` | PTAT node after start-up, most | every corner, -40, 27, 125 °C | ≤ 0.6 V | 0.2649 to 0.4515 V (18 points) | 0.4515 V at slow_cold, 125 °C | met | schematic, core extracted |
| `kick_off` | start-up kick into node A after settling | every corner, -40, 27, 125 °C | ≤ 1 nA | 1.273e-13 to 2.782e-5 nA (9 points) | 2.782e-5 nA at fast_hot, 125 °C | met | schematic, core extracted |
| `tpin_vbe` | TPIN against the base-emitter replica, mode 10, 1 ms | every corner, -40, 27, 125 °C | ≤ 1 mV | 0.1008 to 0.4011 mV (9 points) | 0.4011 mV at fast_hot, 27 °C | met | schematic, core extracted |
| `mode10_recover` | VREF back in its 0.5% band after mode 10 | every corner, -40, 27, 125 °C | ≤ 100 µs | 0 µs (all 9 points) | 0 µs at tt, -40 °C | met | schematic, core extracted |
| `curv_lift_hot` | curvature lift at 125 °C, mode 00 less mode 11 | every corner, 125 °C | 2.5 to 5 mV | 4.056 to 4.199 mV (3 points) | 4.199 mV at fast_hot, 125 °C | met | schematic, core extracted |
| `curv_lift_trim` | curvature lift at 27 °C | every corner, 27 °C | ±0.1 mV | 0.0185 to 0.0214 mV (3 points) | 0.0214 mV at fast_hot, 27 °C | met | schematic, core extracted |
| `trim_step_min` | smallest trim step, corner's own temperature | every corner | ≥ 0.08% | 0.09085 to 0.1541% (3 points) | 0.09085% at slow_cold | met | schematic, core extracted |
| `trim_step_max` | largest trim step, corner's own temperature | every corner | ≤ 0.18% (stretch) | 0.1103 to 0.1895% (3 points) | 0.1895% at fast_hot | stretch, missed | schematic, core extracted |
| `trim_span_down` | code 0 against code 16, corner's own temperature | every corner | ≤ -1.8% (stretch) | -2.662 to -1.548% (3 points) | -1.548% at slow_cold | stretch, missed | schematic, core extracted |
| `trim_span_up` | code 31 against code 16, corner's own temperature | every corner | ≥ 1.8% (stretch) | 1.588 to 2.744% (3 points) | 1.588% at slow_cold | stretch, missed | schematic, core extracted |
| `trim_step_min_at_trim` | smallest trim step at 27 °C | slow_cold, fast_hot, 27 °C | ≥ 0.08% | 0.1168 to 0.117% (2 points) | 0.1168% at slow_cold, 27 °C | met | schematic, core extracted |
| `trim_step_max_at_trim` | largest trim step at 27 °C | slow_cold, fast_hot, 27 °C | ≤ 0.18% | 0.1426 to 0.1435% (2 points) | 0.1435% at fast_hot, 27 °C | met | schematic, core extracted |
| `trim_span_down_at_trim` | code 0 against code 16 at 27 °C | slow_cold, fast_hot, 27 °C | ≤ -1.8% | -2.008 to -1.998% (2 points) | -1.998% at slow_cold, 27 °C | met | schematic, core extracted |
| `trim_span_up_at_trim` | code 31 against code 16 at 27 °C | slow_cold, fast_hot, 27 °C | ≥ 1.8% | 2.056 to 2.07% (2 points) | 2.056% at slow_cold, 27 °C | met | schematic, core extracted |
| `ctrl_load` | VREF after the register, the flow's netlist as transistors, loads code 31 with one ld pulse at 50 MHz, against VREF at reset | every corner, 27 °C | ≥ 1.8% | 2.054 to 2.069% (3 points) | 2.054% at slow_cold, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `ctrl_bits` | register outputs not within 10% of VDD of their rail | every corner, 27 °C | ≤ 0 | 0 (all 3 points) | 0 at tt, 27 °C | met | schematic, core extracted, register from the flow's netlist |
| `ctrl_tpin` | TPIN less VREF 80 us after the register loads mode 11 | every corner, 27 °C | ±1 mV | -0.3614 to -0.07447 mV (3 points) | -0.3614 mV at slow_cold, 27 °C | met | schematic, core extracted, register from the flow's netlist |
<!-- end of generated table -->
<!-- generated by scripts/docs.py (blockrows) from the sign-off run of commit e572d42 with local changes to 7 files: edit the script, not this table -->
Rows on each block alone: the project's block benches, and the drawn leaves on their extraction.

| row | parameter | condition | limit | result | worst at | status | source |
|---|---|---|---|---|---|---|---|
| `amp_gain` | amplifier DC gain | every corner, -40, 27, 125 °C | ≥ 80 dB | 139.5 to 143.3 dB (9 points) | 139.5 dB at fast_hot, 125 °C | met | schematic, vref_pair extracted |
| `amp_supply` | amplifier input-referred change, 1.62 to 1.98 V | every corner, -40, 27, 125 °C | ≤ 29 µV | 0.09805 to 1.782 µV (9 points) | 1.782 µV at fast_hot, -40 °C | met | schematic, vref_pair extracted |
| `pair_vsd` | input pair source-drain voltage, smaller side | every corner, -40, 27, 125 °C | ≥ 0.15 V | 0.2431 to 1.049 V (9 points) | 0.2431 V at fast_hot, 125 °C | met | schematic, vref_pair extracted |
| `amp_idd` | amplifier supply current, 1 µA bias | every corner | ≤ 6 µA | 5.199 to 5.461 µA (3 points) | 5.461 µA at fast_hot | met | schematic, vref_pair extracted |
| `mux_ron_ptat` | test mux on-resistance, PTAT switch | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 0.898 to 3.09 kΩ (9 points) | 3.09 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_ron_vber` | test mux on-resistance, VBER switch | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 0.7127 to 2.999 kΩ (9 points) | 2.999 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_ron_vref` | test mux on-resistance, VREF T-switch | every corner, -40, 27, 125 °C | ≤ 20 kΩ | 2.282 to 9.681 kΩ (9 points) | 9.681 kΩ at slow_cold, 125 °C | met | schematic |
| `mux_leak` | leakage out of VREF through the open T-switch | every corner, -40, 27, 125 °C | ≤ 0.3 nA | 9.368e-7 to 0.06578 nA (9 points) | 0.06578 nA at fast_hot, 125 °C | met | schematic |
| `mux_decode` | test modes decoded wrong | every corner | ≤ 0 | 0 (all 3 points) | 0 at tt | met | schematic |
| `curv_idd` | curvature generator supply current | tt | ≤ 4 µA | 3.88 µA | 3.88 µA at tt | met | schematic |
| `dvbe_err` | ΔVBE of the PNP array against VT·ln 8 | every corner, -40, 27, 125 °C | -2 to 4% | 1.096 to 1.484% (9 points) | 1.484% at slow_cold, 125 °C | met | extracted |
| `replica` | replica VBE against Q1's | every corner, -40, 27, 125 °C | ±1 mV | -1.114e-10 to 3.622e-10 mV (9 points) | 3.622e-10 mV at tt, -40 °C | met | extracted |
| `tap_match` | tap ratio, node A against node B | every corner, -40, 27, 125 °C | ±1% | -7.631e-11 to 1.429e-10% (9 points) | 1.429e-10% at tt, 125 °C | met | extracted |
| `r3_r2` | R3 over R2 | every corner, -40, 27, 125 °C | 0.622 to 0.628 | 0.6263 (all 9 points) | 0.6263 at fast_hot, 27 °C | met | extracted |
| `pair_balance` | input pair drain-current balance | every corner, -40, 27, 125 °C | ±1% | -3.965e-9 to 9.913e-9% (9 points) | 9.913e-9% at fast_hot, 125 °C | met | extracted |

DRC passed: vref_bjt no violation; vref_pair no violation; vref_res no violation. LVS passed: vref_bjt 25 devices and 4 ports match; vref_pair 16 devices and 6 ports match; vref_pair/port_order as the configuration's ports; vref_res 76 devices and 7 ports match.
<!-- end of generated table -->
<!-- generated by scripts/docs.py (pending) from the sign-off run of commit e572d42 with local changes to 7 files: edit the script, not this table -->
Rows and parts not met or not built yet (`signoff/pending`, reasons shortened):

| pending | reason |
|---|---|
| `xhigh_tc_plain_decks` | tool: ngspice keeps the first .subckt of a name without a word, and signoff's header, which includes the … |
| `run_dr1_sensitivity_tc` | the sensitivity target's TC part (make sensitivity: the tc bench with mismatch in one group at a time, 210 … |
| `ci_time` | the whole CI took 38.4 minutes on 8 cores on a clean clone with an empty HOME (commit e572d42, SIGNOFF PASS … |
<!-- end of generated table -->



The trim rows at the corners' own temperatures are stretch rows: the trim moves the PTAT term only, whose share of VREF grows from 0.35 at -40 °C to 0.60 at 125 °C. The trim is made at 27 °C, where the rows gate; at the corners' own temperatures they are printed as stretch rows.

The unmet rows and every part not built yet are listed, with their reasons, in `signoff/pending`.

## Area

<!-- generated by scripts/docs.py (area) from the sign-off run of commit e572d42 with local changes to 7 files: edit the script, not this table -->
Run build/signoff/vref: verdict PASS. Run build/signoff/vref_layout: verdict PASS.

| leaf | drawn | area | from |
|---|---|---|---|
| vref_mirror | no | 74,216 µm² | estimate: 29,687 µm² of devices × 2.5 |
| vref_bjt | yes | 1,054 µm² | `vref_bjt.area_um2` of the layout run |
| vref_res | yes | 118,391 µm² | `vref_res.area_um2` of the layout run |
| vref_trim | no | 2,266 µm² | estimate: 907 µm² of devices × 2.5 |
| vref_aux | no | 37,504 µm² | estimate: 15,002 µm² of devices × 2.5 |
| vref_pair | yes | 16,521 µm² | `vref_pair.area_um2` of the layout run |
| vref_amp | no | 41,035 µm² | estimate: 16,414 µm² of devices × 2.5 |
| vref_curv | no | 8,447 µm² | estimate: 3,379 µm² of devices × 2.5 |
| vref_start | no | 1,119 µm² | estimate: 448 µm² of devices × 2.5 |
| vref_tmux | no | 190 µm² | estimate: 76 µm² of devices × 2.5 |
| total |  | 300,743 µm² | partly estimated |

A schematic leaf's estimate is the sum of its devices' areas (MOS w·l·nf·m plus ad and as, xhigh_po w·l plus 2.2 µm heads at each end, MIM w·l, the kit's fixed PNP cells) times 2.5 for routing and spacing.
<!-- end of generated table -->

Each drawn area is `CELL.area_um2` from `signoff run signoff/vref_layout.toml`. The schematic leaves are not drawn yet, so their areas and the total are estimates. The register (`vref_ctrl`) is not counted: its area is the flow's die in `build/flow`.

![vref_bjt](img/vref_bjt.png) ![vref_pair](img/vref_pair.png)

![vref_res](img/vref_res.png)

The drawn leaves, from their GDS by `scripts/layout_png.py`.

## Trim

The production tester trims each die once at 27 °C:

1. Select mode 11, so that TPIN reads VREF through the T-switch into the tester's 100 MΩ ∥ 50 pF, and wait 300 µs (see Pins and test modes).
2. Aim at 0.750 V × (1 - R3 / 100 MΩ) = 0.74764 V, since R3 and the tester's input divide VREF.
3. Set the bits from TRIM4 down, keeping a bit where TPIN then reads below the aim, and finally keep the nearer of the found code and the next one up.
4. Read each code after 300 µs from power-up. R3 charges TPIN's 60 pF with a 19 µs time constant, after a start-up that brings VREF within 0.1 mV in up to about 80 µs (slow_cold; power-ups with the resistors' temperature coefficient restored, schematics).
5. Return to mode 00 and hold the code in the logic that drives TRIM4..TRIM0.

`vref/trimsearch.py` is this search. The `trim` bench runs it on the whole circuit at every corner and on each of the 30 samples.

## Model

`model/vref.va` (Verilog-A, compiled by OpenVAF) gives VREF and TPIN against temperature, supply, trim code and test mode. Its equations and the block simulations that fit it are in the README (Model). It is fitted at each corner by the `model` bench and must agree with the whole circuit within 1 mV at every point of the `tc` bench's 15 °C grid after the same trim (row model). It holds no supply current, start-up or dynamics, so it answers only for settled operating points.

`make population` runs the production trim on the model over 1,000 dies whose parameters spread as the transistor mismatch runs measured (mirror legs, tap dividers, amplifier offset, R3 and the correction's slope, each with its σ from the sensitivity target and the review of the PTAT cell). The record, with its commit and its comparison with the 30-sample transistor runs, is `docs/population.md`.

## Register

`vref_ctrl` loads the trim code and the test mode on one rising clock edge while `ld` is high, and resets asynchronously to code 16 and mode 00. Its inputs must meet the flow's constraint: 4 ns of input delay in a 20 ns period, which leaves the setup slack in the table. The slow rows hold at both ss views at 1.60 V, -40 °C and 100 °C (the kit's hottest slow view): setup slack 13.24 ns cold and 13.56 ns hot, hold slack 0.954 ns cold and 0.947 ns hot (`flow` bench on the routed netlist in OpenSTA, commit 33b1bd9). Loading a code moves VREF within about 35 µs, and entering mode 11 with the tester's 50 pF at 0 V pulls VREF down while R3 charges it, with a time constant of about 20 µs (`ctrl` bench at the three corners, 27 °C, schematic leaves with the drawn leaves extracted, tree between commits 652903a and c01596a).

## Curves

![VREF against temperature after one trim at 27 °C](img/vref_temperature.png)

VREF against temperature after one trim at 27 °C, at each corner (`tc` bench of the sign-off run of commit 6214308, drawn leaves extracted, restored resistor coefficient). The `tc` bench simulates a 15 °C grid and refines each extremum on the 5 °C grid, so the points are those it simulated.

![VREF against the trim code](img/vref_trim.png)

VREF against the trim code at tt, 1.8 V, 27 °C (`codes` bench of the same run).

![the model against the transistors](img/vref_model.png)

The model against the whole circuit after the same trim, at each corner (`model` bench of the sign-off run).

![the trim population after trim](img/vref_population.png)

VREF's error after trim and the TC over the model's population of 1,000 dies (`make population`).

The plots are drawn by `scripts/plots.py` (`make plots`) from the sign-off run's results and the population's record; each names its run in its title.

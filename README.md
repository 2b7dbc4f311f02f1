# cavern-vref

cavern-vref is a trimmable, curvature-corrected bandgap voltage reference for SKY130 (sky130A), meant for automotive and industrial sensor-interface chips whose converters need a full-scale reference that holds from -40 to 125 °C after one trim at 27 °C. It gives VREF = 0.750 V from a 1.62 to 1.98 V supply into 10 pF. A 5-bit trim of the PTAT resistor spans about ±2% of the output, and a test mode routes the PTAT node, a base-emitter replica or VREF itself to a test pin for the production tester.

Every block is a SPICE subcircuit at transistor level on the kit's devices. The core's matched structures are drawn by klayout.db scripts (the 5×5 PNP array, the interdigitated resistor array and the common-centroid input pair), pass DRC in KLayout and Magic and LVS in netgen, and every whole-circuit row is simulated on their extraction.

## Block diagram

```
              VDD
               |
   +-----------+------------+----------------------+
   |           |            |                      |
+--v-------+ kick GP  +-----v--------+  TA, TB  +--v-----------------+
|vref_start|--------->|  vref_core   |--------->| vref_pair          |
| compares |  node A  | Banba, 1:8   |          | vref_amp           |
| node A,  |<---------| PNPs, R1     |<---------| folded first stage,|
| PSNS with|          | trimmed, R2A/|    GP    | PMOS second stage, |
| own PNP, |---IB---->| R2B taps, R3,|--IBA---->| Miller             |
| IB pre-  |          | degenerated  |          |                    |
| charge   |          | mirror legs  |          |                    |
+----+-----+          +-+-----+----+-+          +--------------------+
     | SU  ^ PSNS       |     |    |TRIM0..4
+----v-----+---+   VREF |VBER |
| vref_curv    |  INL   |     |        +-----------------+
| PTAT cell,   |------->+     +------->| vref_tmux       |---> TPIN
| knee MNL/MR, |--PTAT---------------->| TM decode,      |
| starve MC    |<-------EN-------------| three switches  |<--- TM0, TM1
+--------------+                       +-----------------+
```

| block | file | what it does | benches and rows |
|---|---|---|---|
| vref_top | `ip/vref_top.spice` | instances only, with estimated wire loads on the nets that no drawn leaf reaches | every whole-circuit bench |
| vref_core | `ip/vref_core.spice` | current-mode (Banba) core, instances only: the leaves below | `op`, `trim`, `tc`, `codes` |
| vref_mirror | `ip/vref_mirror.spice` | cascoded lvt PMOS mirror on GP: legs A, B and VREF of 800 µm² each over about 0.3 V of degeneration (the resistors sit in vref_res), the replica and amplifier-bias legs, and the cascode bias | `loop`, `psrr`, `line` |
| vref_bjt (drawn) | `ip/vref_bjt.spice`, `layout/vref_bjt.py` | Q1 at the centre of a 3×3 with the eight Q2 units around it, the replica's PNP and fifteen dummies in the ring | `bjt` (rows dvbe_err, replica) |
| vref_res (drawn) | `ip/vref_res.spice`, `layout/vref_res.py` | R1's fixed part, R2A and R2B of both nodes (two parallel strings each), R3 and the legs' degeneration, all 5.73 µm xhigh_po units interdigitated about one centre, dummies at the row ends; typed out by `scripts/vref_res_netlist.py` | `res` (rows tap_match, r3_r2, deg_match) |
| vref_trim | `ip/vref_trim.spice` | R1's five trim segments, each shunted through an xhigh_po resistor and an lvt transmission gate | `codes` |
| vref_aux | `ip/vref_aux.spice` | the tap capacitors across R2A and the test-pin replica's R2 copy | `loop`, `tpinvbe` |
| vref_pair (drawn) | `ip/vref_pair.spice`, `layout/vref_pair.py` | the error amplifier's pfet_01v8_lvt input pair, 4,800 µm² a side, common-centroid | `pair` (row pair_balance), `amp` |
| vref_amp | `ip/vref_amp.spice` | the rest of the two-stage Miller amplifier: folded first stage with VDD-referenced loads, PMOS common-source second stage driving GP, 4 pF with a 400 kΩ nulling resistor | `amp` (rows amp_gain, amp_supply, pair_vsd, amp_idd), `loop` |
| vref_curv | `ip/vref_curv.spice` | its own self-biased PTAT cell, the PTAT node, and the piecewise correction current INL into VREF above a knee near 50 °C | `curv` (curv_idd), `curvdelta` (curv_lift_hot, curv_lift_trim), `tpin` |
| vref_start | `ip/vref_start.spice` | self-biased start-up: kicks the core until node A exceeds its own PNP's VBE, and the PTAT cell until its emitter does; precharges the amplifier's bias line IB | `startup` (settle, start_ptat, start_ptat_max, kick_off) |
| vref_tmux | `ip/vref_tmux.spice` | 2-to-4 decode in transistor gates, three switches onto TPIN, EN for the correction | `mux`, `tpin`, `tpinvbe` |

## Pins and test modes

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 0.750 V, 10 pF load; its output resistance is R3, about 0.32 MΩ |
| TPIN | output | test pin, for a tester's 100 MΩ ∥ 50 pF |
| TRIM4..TRIM0 | input | trim code, 0 to VDD logic levels; code 16 is mid; VREF rises with the code |
| TM1, TM0 | input | test mode |

| TM1 TM0 | TPIN | curvature correction |
|---|---|---|
| 00 | open | on |
| 01 | PTAT node | on |
| 10 | VBER, a replica of the base-emitter node | on |
| 11 | VREF | off (production trim reads here) |

## Results

The figures below come from two runs, both with the drawn leaves (vref_bjt, vref_res, vref_pair) simulated from their extraction and the other leaves from their schematics. Most come from the whole sign-off run of commit 6214308 (`.ci/run` on a clean clone, 76.6 minutes on 8 cores). That run missed PSRR, because the mirror legs' degeneration resistors then sat in the drawn array and coupled the supply into the taps (see the design failures); the next commit moved them out. The rows marked (2) come from `signoff sim` of psrr, loop, startup and line at all nine points, and the spread rows from `signoff sim` of trim over the 30 locked seeds, both on that commit. Rows not re-run, marked (1), were made on commit 6214308, whose circuit differs from today's only in where those resistors sit. A range spans the corners, temperatures or samples that the row asks for.

| row | limit | result | worst at | status |
|---|---|---|---|---|
| VREF at mid code, tt, 1.8 V, 27 °C, against 0.750 V (1) | ±0.5% | +0.132% | tt | met |
| VREF after one trim at 27 °C (1) | ±0.2% | -0.048 to +0.083% | slow_cold | met at every corner |
| temperature coefficient after trim, box method, -40 to 125 °C (1) | ≤ 30 ppm/°C | 10.4 to 10.6 ppm/°C | slow_cold | met (patched resistor model) |
| untrimmed spread, mean ± 3σ, 30 samples (2) | ±1.5% | -1.33 to +1.15% (σ 0.41%) | tt | met |
| every sample after trim (2) | ±0.2% | -0.050 to +0.077% | tt | met |
| temperature coefficient after trim under mismatch, mean + 3σ (stretch) (1) | ≤ 15 ppm/°C | 49.8 ppm/°C; samples 6.0 to 59.2 ppm/°C, median 11.6, 3 of 30 above 30 | tt | missed (was 204 ppm/°C) |
| PSRR at 10 kHz (2) | ≥ 45 dB | 49.0 dB | slow_cold, 125 °C | met (60 dB stretch missed at 8 of 9 points) |
| VREF change, supply 1.62 to 1.98 V (2) | ≤ 1 mV | 0.239 mV | fast_hot, 125 °C | met |
| supply current, tt, 27 °C (1) | ≤ 30 µA | 21.7 µA | tt | met |
| phase margin (2) | ≥ 55° | 64.7° | fast_hot, 125 °C | met |
| start-up, end of a 10 µs ramp to within 0.5% (2) | ≤ 100 µs | 73.6 µs | slow_cold, -40 °C | met |
| PTAT node after start-up (2) | 0.1 to 0.6 V | 0.267 to 0.451 V | | met |
| start-up kick into node A after settling (2) | ≤ 1 nA | 2.8e-5 nA | fast_hot, 125 °C | met |
| TPIN against the PTAT node, mode 01, 1 ms (1) | ≤ 1 mV | 0.59 mV | slow_cold, 125 °C | met |
| TPIN against the base-emitter replica, mode 10, 1 ms (1) | ≤ 1 mV | 0.46 mV | slow_cold, -40 °C | met |
| curvature lift at 125 °C, mode 00 less mode 11 (1) | 2.5 to 5.0 mV | 4.07 to 4.19 mV | every corner | met |
| curvature lift at 27 °C (1) | ±0.1 mV | 0.020 mV at most | fast_hot | met |
| trim step at 27 °C (1) | 0.08 to 0.18% | 0.117 to 0.144% | every corner | met |
| trim span at 27 °C (1) | beyond ±1.8% | -2.00 / +2.06% at least | slow_cold | met |
| smallest trim step at the corners' own temperatures (1) | ≥ 0.08% | 0.091% | slow_cold, -40 °C | met |
| trim span at -40 °C, largest step at 125 °C (stretch: no trim is made there) (1) | beyond ±1.8%, ≤ 0.18% | -1.55 / +1.59%, 0.189% | slow_cold, fast_hot | printed, gates nothing |
| drawn leaves: DRC, LVS and rows on each leaf alone | zero errors, match | clean, matched; rows below | | met |
| area of the drawn leaves | | vref_bjt 1,054 µm², vref_res 118,390 µm², vref_pair 16,521 µm² | | the total waits for the schematic leaves' estimates |

The rows on each drawn leaf alone, on its extraction at every corner and at -40, 27 and 125 °C (`signoff run signoff/vref_layout.toml`, commit after 6214308): ΔVBE of the array against VT·ln 8 within +1.10 to +1.48% (row dvbe_err, -2 to +4%), the replica's VBE within 1e-9 mV of Q1's (replica), the taps of the two nodes equal within 1e-10% (tap_match, ±1%), R3/R2 0.6263 (r3_r2, 0.622 to 0.628), and the pair's currents equal within 1e-8% (pair_balance, ±1%). The planted layout fault (one Q2 emitter without its via) fails LVS.

The supply current is taken from a transient after start-up. The TC rows come from the command bench that loads the resistor model with its temperature coefficient restored (see Simulation models). The datasheet (`docs/datasheet.md`) has the block figures, the curves and the trim procedure.

## Simulation models

ngspice turns the kit's res_xhigh_po body into a voltage-dependent source and drops its temperature coefficient (tc1 of about -2.47e-3/K at 2 kΩ/sq). Silicon keeps it, and it moves VREF's temperature curve by tens of ppm/°C, so the design was balanced with it restored. `scripts/xhigh_tc.py` writes the kit's model with the coefficient applied to the body (under `build/models`, never committed), and the command benches `trim`, `tc` and `codes` load it in place of the kit's file. The same copy holds the body's voltage coefficient at its 5 V value above 5 V. The kit's fit turns the resistance negative above about 50 V, and a power-up transient was seen to settle on that branch. The plain decks that signoff assembles keep the kit's model as ngspice reads it, because ngspice keeps the first `.subckt` of a name without a word and signoff's header comes first. That gap stands in signoff/pending as a 'tool:' row, with the command benches as the own check beside it. The extracted resistor array names its units `sky130_fd_pr__res_xhigh_po_5p73`, which the kit defines through the same body, so the restored model reaches the drawn resistors too.

## Sign-off

`signoff` is a tool the project needs: it is installed on the project's machines (`signoff help`). Two configurations are signed off, and CI runs both whole:

- `signoff/vref.toml` (kind models) runs the whole-circuit and block benches in `benches/` at the corners of `signoff/vref.limits.toml` (tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C), with 30 fixed-seed mismatch samples where a row asks for them. The drawn leaves are simulated from their extraction, the other leaves from their schematics.
- `signoff/vref_layout.toml` (kind analog) holds the drawn leaves to zero DRC errors in KLayout's and Magic's decks, to an LVS match in netgen, and to one row on each leaf alone at the same corners, and runs the planted layout fault.

Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists each unmet row with its reason and every part of the specification not built yet.

## Use

On a fresh machine with the kit in `$PDK_ROOT`, ngspice, Magic, netgen, KLayout's Python module and signoff:

    make layout  # build/gds/CELL.gds from layout/CELL.py and ip/CELL.spice
    make run     # the whole reference at tt, 1.8 V, 27 °C, mid code: VREF's error and the supply current
    make test    # what CI runs: pytest, both sign-off runs, then signoff/pending

`make sim B=psrr C=slow_cold` runs one bench at one corner while designing, and `make plots` draws the datasheet's curves from the last sign-off run (it installs matplotlib, which nothing else needs). Runs too long for CI are make targets whose results are recorded in the review table with their commit:

| target | what it runs |
|---|---|
| `make sensitivity-op` | the untrimmed error over the 30 locked seeds with mismatch in one group of devices at a time (schematics) |
| `make sensitivity` | the same with the `tc` bench: untrimmed error and TC after trim for each group |
| `make review-startup` | `startup` over the 30 seeds at ff, 1.98 V, -40 °C, at slow_cold and at fast_hot, with the kick current after settling |
| `make review-curv` | the curvature lift with mismatch in vref_curv only, and with MNL's threshold at ±3σ |
| `make review-crossings` | each block's shortest bench at slow process with 1.98 V and fast process with 1.62 V, at -40 and 125 °C, with the passives' corner opposite |
| `make dr3` | `tc` at trim codes 0, 15, 16 and 31 without a trim, and all codes at slow_cold at 27 and 125 °C |
| `make tc-grid-check` | the `tc` bench's coarse-to-fine search against the whole 5 °C grid on one circuit |

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | the circuits, one block a file |
| `layout/` | one klayout.db script a drawn leaf, and their shared layers and netlist reader |
| `benches/` | ngspice decks, the shared fixture, and the command benches `trim.py`, `tc.py`, `codes.py` |
| `vref/` | measurement code: box method, trim search, temperature search, the whole-circuit bench and its ngspice session, mismatch groups |
| `tests/` | pytest cases; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `runs/` | configurations of the runs outside CI |
| `docs/` | datasheet, review table, design failures, layout pictures |
| `scripts/` | the patched resistor model, the resistor array's netlist, the sensitivity and review runs, the layout pictures and the datasheet plots |

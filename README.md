# cavern-vref

cavern-vref is a trimmable, curvature-corrected bandgap voltage reference for SKY130 (sky130A), meant for automotive and industrial sensor-interface chips whose converters need a full-scale reference that holds from -40 to 125 °C after one trim at 27 °C. It gives VREF = 0.750 V from a 1.62 to 1.98 V supply into 10 pF. A 5-bit trim of the PTAT resistor spans about ±2% of the output, and a test mode routes the PTAT node, a base-emitter replica or VREF itself to a test pin for the production tester.

Every block is a SPICE subcircuit at transistor level on the kit's devices. Nothing is drawn yet.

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
| own PNP  |          | R2B taps, R3 |--IBA---->| Miller             |
+----+-----+          +-+-----+----+-+          +--------------------+
     | SU  ^ PSNS       |     |    |TRIM0..4
+----v-----+---+   VREF |VBER |
| vref_curv    |  INL   |     |        +-----------------+
| PTAT cell,   |------->+     +------->| vref_tmux       |---> TPIN
| knee MNL/MR, |--PTAT---------------->| TM decode,      |
| starve MC    |<-------EN-------------| three switches  |<--- TM0, TM1
+--------------+                       +-----------------+
```

| block | file | what it does |
|---|---|---|
| vref_core | `ip/vref_core.spice` | current-mode (Banba) core: cascoded lvt PMOS mirror on GP into node A (one pnp_05v5) and node B (R1 and eight pnp_05v5), each shunted by R2 with a tap at 3/4; R3 makes VREF; a replica leg makes VBER; R1's five trim segments are switched shunts |
| vref_pair | `ip/vref_pair.spice` | the error amplifier's pfet_01v8_lvt input pair, 4,800 µm² a side |
| vref_amp | `ip/vref_amp.spice` | the rest of the two-stage Miller amplifier: folded first stage with VDD-referenced loads, PMOS common-source second stage driving GP |
| vref_curv | `ip/vref_curv.spice` | its own self-biased PTAT cell, the PTAT node, and the piecewise correction current INL into VREF above a knee near 50 °C |
| vref_start | `ip/vref_start.spice` | self-biased start-up: kicks the core until node A exceeds its own PNP's VBE, and the PTAT cell until its emitter does |
| vref_tmux | `ip/vref_tmux.spice` | 2-to-4 decode in transistor gates, three switches onto TPIN, EN for the correction |
| vref_top | `ip/vref_top.spice` | instances only, with estimated wire loads between blocks |

## Pins and test modes

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 0.750 V, 10 pF load; its output resistance is R3, about 315 kΩ |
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

All figures below are from the schematic, made by the project's whole sign-off run (`signoff run signoff/vref.toml`, see Sign-off) of 25 December 2026. A range spans the corners, temperatures or samples that the row asks for, and the last column but one names where the worst value sits.

| row | limit | result (schematic) | worst at | status |
|---|---|---|---|---|
| VREF at mid code, tt, 1.8 V, 27 °C, against 0.750 V | ±0.5% | -0.047% | tt | met |
| VREF after one trim at 27 °C | ±0.2% | -0.037 to +0.027% | tt | met at every corner |
| temperature coefficient after trim, box method, -40 to 125 °C | ≤ 30 ppm/°C | 6.7 to 8.0 ppm/°C | slow_cold | met (patched resistor model) |
| untrimmed spread, mean ± 3σ, 30 samples | ±1.5% | -4.08 to +3.07% | tt | not met, in signoff/pending |
| every sample after trim | ±0.2% | -0.41 to +0.07%, 2 of 30 outside | tt | not met, in signoff/pending |
| temperature coefficient after trim under mismatch, mean + 3σ (stretch) | ≤ 15 ppm/°C | 204 ppm/°C; samples 8.6 to 166 ppm/°C | tt | missed, from the same mirror legs |
| PSRR at 10 kHz | ≥ 45 dB | 48.4 dB | slow_cold, 125 °C | met (60 dB stretch missed) |
| VREF change, supply 1.62 to 1.98 V | ≤ 1 mV | 0.127 mV | fast_hot, 125 °C | met |
| supply current, tt, 27 °C | ≤ 30 µA | 20.1 µA | tt | met |
| phase margin | ≥ 55° | 60.7° | fast_hot, 125 °C | met |
| start-up, end of a 10 µs ramp to within 0.5% | ≤ 100 µs | 46.3 µs | slow_cold, 125 °C | met |
| TPIN against the PTAT node, mode 01, 1 ms | ≤ 1 mV | 0.59 mV | slow_cold, 125 °C | met |
| TPIN against the base-emitter replica, mode 10, 1 ms | ≤ 1 mV | 0.42 mV | fast_hot, 27 °C | met |
| curvature lift at 125 °C, mode 00 less mode 11 | 2.5 to 5.0 mV | 4.06 to 4.19 mV | every corner | met |
| trim step at 27 °C | 0.08 to 0.18% | 0.117 to 0.144% | every corner | met |
| trim span at 27 °C | beyond ±1.8% | -2.01 to +2.07% | every corner | met |
| trim span at -40 °C, largest step at 125 °C | beyond ±1.8%, ≤ 0.18% | -1.55 / +1.59%, 0.190% | slow_cold, fast_hot | not met, in signoff/pending |
| area | | not drawn yet | | in signoff/pending |

The supply current is taken from a transient after start-up. The TC row's figures come from the command bench that loads the resistor model with its temperature coefficient restored (see Simulation models). The datasheet (`docs/datasheet.md`) has the block figures, the curves and the trim procedure.

## Simulation models

ngspice turns the kit's res_xhigh_po body into a voltage-dependent source and drops its temperature coefficient (tc1 of about -2.47e-3/K at 2 kΩ/sq). Silicon keeps it, and it moves VREF's temperature curve by tens of ppm/°C, so the design was balanced with it restored. `scripts/xhigh_tc.py` writes the kit's model with the coefficient applied to the body (under `build/models`, never committed), and the command benches `trim`, `tc` and `codes` load it in place of the kit's file. The same copy holds the body's voltage coefficient at its 5 V value above 5 V. The kit's fit turns the resistance negative above about 50 V, and a power-up transient was seen to settle on that branch. The plain decks that signoff assembles keep the kit's model as ngspice reads it. That gap stands in signoff/pending.

## Sign-off

`signoff` is a tool the project needs: it is installed on the project's machines (`signoff help`). It runs the benches in `benches/` at the corners of `signoff/vref.limits.toml` (tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C), with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists each unmet row with its reason and every part of the specification not built yet.

## Use

On a fresh machine with the kit in `$PDK_ROOT`, ngspice and signoff:

    make run     # the whole reference at tt, 1.8 V, 27 °C, mid code: VREF's error and the supply current
    make test    # what CI runs: pytest, the whole sign-off run, then signoff/pending

`make sim B=psrr C=slow_cold` runs one bench at one corner while designing, and `make plots` draws the datasheet's curves from the last sign-off run (it installs matplotlib, which nothing else needs).

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | the circuits, one block a file |
| `benches/` | ngspice decks, the shared fixture, and the command benches `trim.py`, `tc.py`, `codes.py` |
| `vref/` | measurement code: box method, trim search, the whole-circuit bench and its ngspice session |
| `tests/` | pytest cases; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | datasheet, review table, design failures |
| `scripts/` | the patched resistor model generator and the datasheet plots |

# cavern-vref

cavern-vref is a trimmable, curvature-corrected bandgap voltage reference for SKY130 (sky130A), meant for automotive and industrial sensor-interface chips whose converters need a full-scale reference that holds from -40 to 125 °C after one trim at 27 °C. It gives VREF = 0.750 V from a 1.62 to 1.98 V supply into 10 pF. A 5-bit trim of the PTAT resistor spans about ±2% of the output, and a test mode routes the PTAT node, a base-emitter replica or VREF itself to a test pin for the production tester.

Every block is hand-written SPICE at transistor level on the kit's devices. Nothing is drawn yet.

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

All figures below are from the schematic, made by the project's sign-off run (`signoff run signoff/vref.toml`, see Sign-off) unless the row says otherwise. The worst value over the corners and temperatures that the row asks for is given.

RESULTS_TABLE

## Simulation models

ngspice turns the kit's res_xhigh_po body into a voltage-dependent source and drops its temperature coefficient (tc1 of about -2.47e-3/K at 2 kΩ/sq). Silicon keeps it, and it moves VREF's temperature curve by tens of ppm/°C, so the design was balanced with it restored. `scripts/xhigh_tc.py` writes the kit's model with the coefficient applied to the body (under `build/models`, never committed), and the `tc` and `trim` benches load it in place of the kit's file. The plain decks that signoff assembles keep the kit's model as ngspice reads it. That gap stands in signoff/pending.

## Sign-off

`signoff` is a tool the project needs: it is installed on the project's machines (`signoff help`). It runs the benches in `benches/` at the corners of `signoff/vref.limits.toml` (tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C), with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists each unmet row with its reason and every part of the specification not built yet.

## Use

On a fresh machine with the kit in `$PDK_ROOT`, ngspice and signoff:

    make run     # the whole reference at tt, 1.8 V, 27 °C, mid code: VREF's error and the supply current
    make test    # what CI runs: pytest, the whole sign-off run, then signoff/pending

`make sim B=psrr C=slow_cold` runs one bench at one corner while designing.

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

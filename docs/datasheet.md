# cavern-vref datasheet

cavern-vref is a trimmable, curvature-corrected bandgap reference for SKY130. It gives VREF = 0.750 V into 10 pF from a 1.62 to 1.98 V supply over -40 to 125 °C, after one trim at 27 °C. Every figure in the table below comes from the project's whole sign-off run of commit 6214308 (`make signoff` on a clean clone), in which the drawn leaves (the PNP array, the resistor array and the input pair) are simulated from their extraction and the other leaves from their schematics with estimated wire loads. A figure from another run says so.

## Operation

A current-mode (Banba) core sets one current in every leg of a cascoded PMOS mirror. Each matched leg (node A, node B and VREF) is an 800 µm² lvt device over about 0.3 V of xhigh_po degeneration, so that a leg's error follows the ratio of its degeneration resistor rather than the devices' thresholds:

    I = VBE / R2 + VT · ln 8 / R1
    VREF = R3 · I + R3 · INL

VBE is node A, one pnp_05v5 at the mirror current. Node B carries R1 in series with eight such PNPs, so the difference of the two base-emitter voltages across R1 is VT · ln 8. R2 shunts each node, and the error amplifier holds the two R2 taps at 3/4 of the node voltages equal. Its input pair is large (8 + 8 lvt units, 4,800 µm² a side) because its offset reaches VREF multiplied by about 10. R3/R2 is 0.626, which brings VREF down to 0.750 V. R1, R2, R3 and the degeneration resistors are all 5.73 µm res_xhigh_po units in one interdigitated array, so VREF depends on their ratios only.

The first-order curve falls at both ends. The curvature generator adds INL into VREF above a knee near 50 °C. A PTAT node from the generator's own PTAT cell drives an lvt NMOS against a matched replica, so the knee does not depend on the threshold. Another device starves the branch when cold. At 125 °C the correction lifts VREF by 4.1 to 4.2 mV, and at 27 °C by 0.02 mV at most.

The start-up compares node A with its own PNP at about a tenth of Q1's current, and pulls the mirror's gate line down until node A has passed it. A second comparison releases the PTAT cell once its own emitter shows current. Because the degenerated legs cap the core's current while it starts, the start-up also drives a few µA into the amplifier's bias line until a long NMOS like the bias stack's sees it conduct. Once the circuit runs, the kick devices are off and the start-up draws only its own bias.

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

Mode 10 reads a replica so that the test pin's 50 pF never loads node A, which the start-up senses. Mode 11 turns the correction off, which moves VREF by 0.02 mV at most at 27 °C.

## Electrical characteristics

Conditions: tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C, and each at -40, 27 and 125 °C where the row asks, VREF into 10 pF. Samples are 30 fixed-seed mismatch draws at tt. The drawn leaves are extracted, the others schematic. Rows marked (2) were re-run on the commit after 6214308, which moved the mirror legs' degeneration resistors out of the drawn array (see the README's Results); the others come from the sign-off run of commit 6214308.

| parameter | condition | value | limit | status |
|---|---|---|---|---|
| VREF at mid code | tt, 27 °C | 0.75099 V (+0.132%) | ±0.5% | met |
| VREF after one trim | every corner, 27 °C | -0.048 to +0.083% | ±0.2% | met |
| temperature coefficient, box method | after trim, -40 to 125 °C, every corner | 10.4 to 10.6 ppm/°C | ≤ 30 ppm/°C | met (1) |
| untrimmed spread, mean ± 3σ (2) | 30 samples | -1.33 to +1.15% (σ 0.41%) | ±1.5% | met |
| error after trim, every sample (2) | 30 samples | -0.050 to +0.077% | ±0.2% | met |
| temperature coefficient under mismatch, after each sample's trim | 30 samples | 6.0 to 59.2 ppm/°C, median 11.6, mean + 3σ 49.8 ppm/°C, 3 samples above 30 ppm/°C | ≤ 15 ppm/°C, mean + 3σ | stretch, missed |
| PSRR at 10 kHz (2) | nine points | 49.0 to 62.2 dB | ≥ 45 dB (60 dB stretch) | met |
| VREF change, 1.62 to 1.98 V (2) | nine points | 0.060 to 0.239 mV | ≤ 1 mV | met |
| supply current | tt, 27 °C, after start-up | 21.7 µA | ≤ 30 µA | met |
| phase margin of the loop (2) | nine points | 64.7 to 88.1° | ≥ 55° | met |
| start-up, end of a 10 µs ramp to within 0.5% (2) | nine points | 40.6 to 73.6 µs | ≤ 100 µs | met |
| start-up kick into node A after settling (2) | nine points | 2.8e-5 nA at most | ≤ 1 nA | met |
| TPIN against the PTAT node, mode 01, after 1 ms | nine points | 0.23 to 0.59 mV | ≤ 1 mV | met |
| TPIN against the unloaded replica, mode 10, after 1 ms | nine points | 0.15 to 0.46 mV | ≤ 1 mV | met |
| VREF disturbed by mode 10 with TPIN starting at 0 V | nine points | never leaves its 0.5% band | back within 100 µs | met |
| curvature lift, mode 00 less mode 11 | every corner, 125 °C | 4.07 to 4.19 mV | 2.5 to 5.0 mV | met |
| the same | every corner, 27 °C | 0.009 to 0.020 mV | ±0.1 mV | met |
| trim step | every corner, 27 °C | 0.117 to 0.144% | 0.08 to 0.18% | met |
| trim span, code 0 and code 31 against code 16 | every corner, 27 °C | -2.01 to -2.00%, +2.06 to +2.07% | beyond ±1.8% | met |
| smallest trim step at the corners' own temperatures | every corner | 0.091% at least | ≥ 0.08% | met |
| trim step and span at the corners' own temperatures | slow_cold at -40 °C, fast_hot at 125 °C | span -1.55 / +1.59% cold, largest step 0.189% hot | beyond ±1.8%, ≤ 0.18% | stretch (3) |
| amplifier DC gain | nine points | 140.0 to 144.1 dB | ≥ 80 dB | met |
| amplifier input-referred supply sensitivity, 1.62 to 1.98 V | nine points | 1.56 µV at most | ≤ 29 µV | met |
| input pair source-drain voltage | nine points | 0.239 V at least | ≥ 0.15 V | met |
| amplifier supply current, 1 µA bias | three corners | 4.94 to 5.21 µA | ≤ 6 µA | met |
| curvature generator supply current | tt, 27 °C | 3.84 µA | ≤ 4 µA | met |
| test mux on-resistance, PTAT / VBER / VREF switch | nine points | 3.1 / 3.0 / 9.7 kΩ at most | ≤ 20 kΩ | met |
| leakage out of VREF through the open T-switch | nine points, TPIN at either rail | 0.066 nA at most | ≤ 0.3 nA | met |

(1) From the command bench `tc`, which loads res_xhigh_po with its body temperature coefficient restored. ngspice drops that coefficient from the kit's model, and silicon keeps it. The nominal die trims to code 15, where the curve keeps a slight tilt.

(2) See the README's Results for the runs behind these rows.

(3) The trim moves the PTAT term only, whose share of VREF grows from 0.35 at -40 °C to 0.60 at 125 °C. The trim is made at 27 °C, where the rows gate; at the corners' own temperatures they are printed as stretch rows.

The unmet rows and every part not built yet are listed, with their reasons, in `signoff/pending`.

## Area

| leaf | drawn | area |
|---|---|---|
| vref_bjt | yes | 1,054 µm² (32.5 µm square) |
| vref_res | yes | 118,390 µm² |
| vref_pair | yes | 16,521 µm² |

Each drawn area is `CELL.area_um2` from `signoff run signoff/vref_layout.toml`. The schematic leaves are not drawn yet, so no total is given.

![vref_bjt](vref_bjt.png) ![vref_pair](vref_pair.png)

![vref_res](vref_res.png)

The drawn leaves, from their GDS by `scripts/layout_png.py`.

## Trim

The production tester trims each die once at 27 °C:

1. Select mode 11, so that TPIN reads VREF through the T-switch into the tester's 100 MΩ ∥ 50 pF.
2. Aim at 0.750 V × (1 - R3 / 100 MΩ) = 0.74764 V, since R3 and the tester's input divide VREF.
3. Set the bits from TRIM4 down, keeping a bit where TPIN then reads below the aim, and finally keep the nearer of the found code and the next one up.
4. Read each code after 300 µs from power-up. R3 charges TPIN's 60 pF with a 19 µs time constant, after a start-up of up to about 110 µs (slow_cold, -40 °C).
5. Return to mode 00 and hold the code in the logic that drives TRIM4..TRIM0.

`vref/trimsearch.py` is this search. The `trim` bench runs it on the whole circuit at every corner and on each of the 30 samples.

## Curves

![VREF against temperature after one trim at 27 °C](vref_temperature.png)

VREF against temperature after one trim at 27 °C, at each corner (`tc` bench of the sign-off run of commit 6214308, drawn leaves extracted, restored resistor coefficient). The `tc` bench simulates a 15 °C grid and refines each extremum on the 5 °C grid, so the points are those it simulated.

![VREF against the trim code](vref_trim.png)

VREF against the trim code at tt, 1.8 V, 27 °C (`codes` bench of the same run).

Both plots are drawn by `scripts/plots.py` (`make plots`) from the sign-off run's results.

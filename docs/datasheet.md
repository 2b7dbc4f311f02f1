# cavern-vref datasheet

cavern-vref is a trimmable, curvature-corrected bandgap reference for SKY130. It gives VREF = 0.750 V into 10 pF from a 1.62 to 1.98 V supply over -40 to 125 °C, after one trim at 27 °C. Every figure on this page comes from the schematic, with estimated wire loads, in the project's whole sign-off run (`signoff run signoff/vref.toml`) of 25 December 2026. Nothing is drawn yet, so no figure comes from an extracted layout, and the area is not known yet.

## Operation

A current-mode (Banba) core sets one current in every leg of a cascoded PMOS mirror:

    I = VBE / R2 + VT · ln 8 / R1
    VREF = R3 · I + R3 · INL

VBE is node A, one pnp_05v5 at the mirror current. Node B carries R1 in series with eight such PNPs, so the difference of the two base-emitter voltages across R1 is VT · ln 8. R2 shunts each node, and the error amplifier holds the two R2 taps at 3/4 of the node voltages equal. Its input pair is large (8 + 8 lvt units, 4,800 µm² a side) because its offset reaches VREF multiplied by about 10. R3/R2 is 0.606, which brings VREF down to 0.750 V. R1, R2 and R3 are all res_xhigh_po, so VREF depends on their ratios only.

The first-order curve falls at both ends. The curvature generator adds INL into VREF above a knee near 50 °C. A PTAT node from the generator's own PTAT cell drives an lvt NMOS against a matched replica, so the knee does not depend on the threshold. Another device starves the branch when cold. At 125 °C the correction lifts VREF by 4.1 to 4.2 mV, and at 27 °C by 0.02 mV at most.

The start-up compares node A with its own PNP at about a tenth of Q1's current, and pulls the mirror's gate line down until node A has passed it. A second comparison releases the PTAT cell once its own emitter shows current. Once the circuit runs, the kick devices are off and the start-up draws only its own bias.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 0.750 V into 10 pF; output resistance R3, about 315 kΩ |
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

Conditions: tt at 1.8 V and 27 °C, slow_cold at ss, 1.62 V and -40 °C, fast_hot at ff, 1.98 V and 125 °C, and each at -40, 27 and 125 °C where the row asks, VREF into 10 pF. Samples are 30 fixed-seed mismatch draws at tt.

| parameter | condition | value | limit | status |
|---|---|---|---|---|
| VREF at mid code | tt, 27 °C | 0.74965 V (-0.047%) | ±0.5% | met |
| VREF after one trim | every corner, 27 °C | -0.037 to +0.027% | ±0.2% | met |
| temperature coefficient, box method | after trim, -40 to 125 °C, every corner | 6.7 to 8.0 ppm/°C | ≤ 30 ppm/°C | met (1) |
| untrimmed spread, mean ± 3σ | 30 samples | -4.08 to +3.07% | ±1.5% | not met |
| error after trim, every sample | 30 samples | -0.41 to +0.07% | ±0.2% | not met, 2 samples |
| temperature coefficient under mismatch, after each sample's trim | 30 samples | 8.6 to 166 ppm/°C, mean + 3σ 204 ppm/°C, 17 samples above 30 ppm/°C | ≤ 15 ppm/°C, mean + 3σ | stretch, missed (2) |
| PSRR at 10 kHz | nine points | 48.4 to 56.3 dB | ≥ 45 dB (60 dB stretch) | met |
| VREF change, 1.62 to 1.98 V | nine points | 0.068 to 0.127 mV | ≤ 1 mV | met |
| supply current | tt, 27 °C, after start-up | 20.1 µA | ≤ 30 µA | met |
| phase margin of the loop | nine points | 60.7 to 71.0° | ≥ 55° | met |
| start-up, end of a 10 µs ramp to within 0.5% | nine points | 19.5 to 46.3 µs | ≤ 100 µs | met |
| TPIN against the PTAT node, mode 01, after 1 ms | nine points | 0.23 to 0.59 mV | ≤ 1 mV | met |
| TPIN against the unloaded replica, mode 10, after 1 ms | nine points | 0.10 to 0.42 mV | ≤ 1 mV | met |
| VREF disturbed by mode 10 with TPIN starting at 0 V | nine points | never leaves its 0.5% band | back within 100 µs | met |
| curvature lift, mode 00 less mode 11 | every corner, 125 °C | 4.06 to 4.19 mV | 2.5 to 5.0 mV | met |
| the same | every corner, 27 °C | 0.009 to 0.020 mV | ±0.1 mV | met |
| trim step | every corner, 27 °C | 0.117 to 0.144% | 0.08 to 0.18% | met |
| trim span, code 0 and code 31 against code 16 | every corner, 27 °C | -2.01 to -2.00%, +2.06 to +2.07% | beyond ±1.8% | met |
| trim step and span at the corners' own temperatures | slow_cold at -40 °C, fast_hot at 125 °C | span -1.55 / +1.59% cold, largest step 0.190% hot | beyond ±1.8%, ≤ 0.18% | not met (3) |
| amplifier DC gain | nine points | 136.6 to 141.0 dB | ≥ 80 dB | met |
| amplifier input-referred supply sensitivity, 1.62 to 1.98 V | nine points | 2.0 µV at most | ≤ 29 µV | met |
| input pair source-drain voltage | nine points | 0.209 V at least | ≥ 0.15 V | met |
| amplifier supply current, 1 µA bias | three corners | 4.35 to 4.61 µA | ≤ 6 µA | met |
| curvature generator supply current | tt, 27 °C | 3.84 µA | ≤ 4 µA | met |
| test mux on-resistance, PTAT / VBER / VREF switch | nine points | 3.1 / 3.0 / 9.7 kΩ at most | ≤ 20 kΩ | met |
| leakage out of VREF through the open T-switch | nine points, TPIN at either rail | 0.066 nA at most | ≤ 0.3 nA | met |
| area | | not drawn yet | | |

(1) From the command bench `tc`, which loads res_xhigh_po with its body temperature coefficient restored. ngspice drops that coefficient from the kit's model, and silicon keeps it.

(2) The untrimmed spread comes mostly from the core's mirror legs. An error between the VREF leg and the core's legs scales VREF at every temperature, and trimming it out through R1 shifts the balance of the PTAT and VBE terms, which tilts the curve. The larger mirror legs that the spread needs should also bring this row down.

(3) The trim moves the PTAT term only. By hand calculation from VBE and R3/R2, that term's share of VREF grows from 0.35 at -40 °C to 0.60 at 125 °C, and the `codes` bench shows one step in percent growing 1.7 times across the range. The trim is made at 27 °C.

The unmet rows and every part not built yet are listed, with their reasons, in `signoff/pending`.

## Trim

The production tester trims each die once at 27 °C:

1. Select mode 11, so that TPIN reads VREF through the T-switch into the tester's 100 MΩ ∥ 50 pF.
2. Aim at 0.750 V × (1 - R3 / 100 MΩ) = 0.74764 V, since R3 and the tester's input divide VREF.
3. Set the bits from TRIM4 down, keeping a bit where TPIN then reads below the aim, and finally keep the nearer of the found code and the next one up.
4. Read each code after 300 µs from power-up. R3 charges TPIN's 60 pF with a 19 µs time constant, after a start-up of up to 50 µs.
5. Return to mode 00 and hold the code in the logic that drives TRIM4..TRIM0.

`vref/trimsearch.py` is this search. The `trim` bench runs it on the whole circuit at every corner and on each of the 30 samples.

## Curves

![VREF against temperature after one trim at 27 °C](vref_temperature.png)

VREF against temperature after one trim at 27 °C, at each corner (`tc` bench, schematic, restored resistor coefficient).

![VREF against the trim code](vref_trim.png)

VREF against the trim code at tt, 1.8 V, 27 °C (`codes` bench, schematic).

Both plots are drawn by `scripts/plots.py` (`make plots`) from the sign-off run's results.

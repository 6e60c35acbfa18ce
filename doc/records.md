# Linearity records of the model

The Verilog-A model of balun_lna (model/balun_lna.va) is fitted at each corner by the model bench,
to the extracted lna_core with the bias_gm schematic. We record its linearity here over the band and
the five corners, and check it against the transistors at 400 MHz. Figures of the model are tagged
model, and those of the transistors extracted (extracted lna_core with the bias_gm schematic).

The records are kept out of CI and are made with `make records` (benches/records.py), which takes the
card of each corner from `signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0 --out
build/records/CORNER`. The run of `make records` that wrote this note took 36.6 min with at
most three ngspice runs at a time, on the netlists built from commit 403775b. The
transistors were run at 400 MHz only, and the model's band records with open outputs only.

## Drive

A 50 ohm source feeds RF_IN through a 1 uF DC block, and EN and the trim pins (code 2) are set
through pin_drive, as in the two-tone run of the model bench. Levels are available power per tone.
Every transient runs 200 ns with a 5 ps step, and the tones are read over the last 100 ns. That is
one period of the 10 MHz spacing, so every tone and IM3 product has a whole number of periods in it.
The pad fixture is never placed. The mixer load of the product's benches (mixer_load, one switch on)
is placed on each output where a table says so.

## Model IIP3 over the band

Two tones 10 MHz apart at -35, -30 and -25 dBm each, open outputs. The intercept is that of the
slope-1 and slope-3 lines through the lower tone and the lower IM3 product. It is refused when the
fitted slopes are more than 0.1 from 1 or 0.3 from 3. The table gives IIP3 in dBm (model) by lower
tone.

| Corner | 50 MHz | 100 MHz | 200 MHz | 400 MHz | 600 MHz | 850 MHz |
|---|---|---|---|---|---|---|
| tt | -3.13 | -3.13 | -3.10 | -2.97 | -2.78 | -2.47 |
| ss_hot | failed | failed | failed | -0.15 | -0.30 | -0.15 |
| ss_cold | -6.02 | -6.01 | -5.97 | -5.79 | -5.53 | -5.08 |
| ff_cold | -4.74 | -4.73 | -4.70 | -4.58 | -4.38 | -4.07 |
| ff_hot | -0.08 | -0.07 | -0.04 | 0.07 | 0.25 | 0.55 |

## Model IIP3 at 400 and 410 MHz

This is the figure of the iip3 row in CI, from the model bench's own two-tone run on the same card
with open outputs. The figure that the model bench printed in the same signoff sim is given
alongside. The stretch row of the specification asks for at least -10 dBm at 400 MHz with 10 MHz
spacing.

| Corner | IIP3 (dBm, model) | Slopes | Model bench print (dBm) | Stretch row |
|---|---|---|---|---|
| tt | -2.97 | 1.014, 3.129 | -2.97 | met |
| ss_hot | -0.15 | 1.007, 2.789 | -0.15 | met |
| ss_cold | -5.79 | 1.027, 3.176 | -5.79 | met |
| ff_cold | -4.58 | 1.021, 3.172 | -4.58 | met |
| ff_hot | 0.07 | 1.007, 3.075 | 0.07 | met |

## Transistor two-tone at 400 and 410 MHz

The transistors are the circuit that the model is fitted to, as signoff prepared it for the model
bench of that corner (cells.spice and header.spice in build/records/CORNER/spec/model/CORNER),
placed in balun_lna and driven as above. The decks are kept in build/records/CORNER/transistors.
Each corner is run with the mixer loads, which is the product's figure, and with open outputs, which
is how the model bench runs the model.

A level set is fitted first at -35, -30 and -25 dBm, with a 5 ps step and again with the step
halved to 2.5 ps. It is refused when either fitted slope at either step is more than
0.1 from 1 or 3, and the levels are then moved down 5 dB, to -55, -50 and -45 dBm
at the lowest. The change of IIP3 when the step is halved must stay within 0.2 dB.
The model column is the model's two-tone on the same load, at -35, -30 and -25 dBm (the CI figure
for open outputs).

| Corner | Outputs | Levels (dBm) | IIP3 (dBm, extracted) | Slopes (extracted) | IIP3 at 2.5 ps (dBm, extracted) | Change (dB) | IIP3 (dBm, model) | Model less extracted (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | mixer loads | -40 / -35 / -30 | 1.68 | 1.001, 2.946 | 1.69 | +0.00 | -3.08 | -4.76 |
| tt | open | -35 / -30 / -25 | 2.11 | 1.001, 2.923 | 2.11 | -0.00 | -2.97 | -5.09 |
| ss_hot | mixer loads | -45 / -40 / -35 | 3.04 | 1.000, 2.909 | 3.08 | +0.04 | -2.35 | -5.39 |
| ss_hot | open | failed | failed | failed | failed | failed | -0.15 | failed |
| ss_cold | mixer loads | -35 / -30 / -25 | -4.02 | 1.022, 3.032 | -4.02 | +0.00 | -7.06 | -3.04 |
| ss_cold | open | -40 / -35 / -30 | -1.75 | 1.003, 2.939 | -1.75 | -0.00 | -5.79 | -4.05 |
| ff_cold | mixer loads | -40 / -35 / -30 | -0.54 | 1.002, 2.959 | -0.54 | +0.00 | -4.57 | -4.03 |
| ff_cold | open | -40 / -35 / -30 | -0.31 | 1.002, 2.964 | -0.31 | +0.00 | -4.58 | -4.27 |
| ff_hot | mixer loads | failed | failed | failed | failed | failed | -0.99 | failed |
| ff_hot | open | -50 / -45 / -40 | 0.72 | 1.000, 3.048 | 0.76 | +0.04 | 0.07 | -0.64 |

## Input 1 dB compression at 400 MHz

One tone with the mixer loads. The transistors are run one deck per level at -30 dBm and then from
-20 dBm up in 2 dB steps, and the model at every 1 dB from -30 dBm. The sweep
stops at the first level where the gain has fallen 1 dB below its value at -30 dBm, or at the last
level (0 dBm for the transistors, +10 dBm for the model). P1dB is interpolated between the last
two levels. The IIP3 - P1dB column uses the transistor IIP3 with the mixer loads. A compressive
cubic alone would give 9.6 dB.

The model compresses through its branch limits. Each branch current stays between zero and the
current that pulls its output down to the knee of its cascode (V_KNEE_P, V_KNEE_N, fitted from a DC
sweep of cascode_load), and each polynomial is held at its turning point, where its device has cut
off.

| Corner | P1dB (dBm, extracted) | Gain change at the last level (extracted) | IIP3 - P1dB (dB, extracted) | P1dB (dBm, model) | Gain change at the last level (model) | Model less extracted (dB) |
|---|---|---|---|---|---|---|
| tt | -10.01 | -1.00 dB at -10 dBm | +11.69 | -10.29 | -1.12 dB at -10 dBm | -0.28 |
| ss_hot | -11.82 | -1.72 dB at -10 dBm | +14.86 | -14.67 | -1.28 dB at -14 dBm | -2.85 |
| ss_cold | -8.90 | -1.36 dB at -8 dBm | +4.88 | -9.11 | -1.07 dB at -9 dBm | -0.20 |
| ff_cold | -9.68 | -1.57 dB at -8 dBm | +9.14 | -7.65 | -1.29 dB at -7 dBm | +2.04 |
| ff_hot | -11.14 | -1.32 dB at -10 dBm | failed | -12.11 | -1.04 dB at -12 dBm | -0.96 |

## Failures

Refused level sets are listed here as well, with the fit that refused them.

- IIP3 at 50 MHz, ss_hot: intercept: slopes 1.01 and 2.52, not 1 and 3.
- IIP3 at 100 MHz, ss_hot: intercept: slopes 1.01 and 2.44, not 1 and 3.
- IIP3 at 200 MHz, ss_hot: intercept: slopes 1.01 and 2.54, not 1 and 3.
- tt, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.00 and 2.81, not 1 and 3), moved down.
- ss_hot, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.00 and 1.52, not 1 and 3), moved down.
- ss_hot, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 2.85, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 0.99 and 3.53, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.17, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -45 / -40 / -35 dBm refused (intercept: slopes 1.00 and 3.11, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -50 / -45 / -40 dBm refused (intercept: slopes 1.00 and 3.18, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -55 / -50 / -45 dBm refused (intercept: slopes 1.00 and 2.89, not 1 and 3), moved down.
- IIP3 at 400 MHz, ss_hot, extracted, open outputs: every level set was refused.
- ss_cold, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.01 and 2.70, not 1 and 3), moved down.
- ff_cold, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.01 and 2.85, not 1 and 3), moved down.
- ff_cold, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.01 and 2.84, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.00 and 3.42, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.13, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -45 / -40 / -35 dBm refused (intercept: slopes 1.00 and 3.16, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -50 / -45 / -40 dBm refused (intercept: slopes 1.00 and 3.25, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -55 / -50 / -45 dBm refused (intercept: slopes 1.00 and 2.40, not 1 and 3), moved down.
- IIP3 at 400 MHz, ff_hot, extracted, mixer loads: every level set was refused.
- ff_hot, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 0.99 and 3.32, not 1 and 3), moved down.
- ff_hot, extracted, open outputs: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.12, not 1 and 3), moved down.
- ff_hot, extracted, open outputs: level set -45 / -40 / -35 dBm refused (at 2.5 ps, intercept: slopes 1.00 and 3.10, not 1 and 3), moved down.

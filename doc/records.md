# Linearity records of the model

The Verilog-A model of balun_lna (model/balun_lna.va) is fitted at each corner by the model bench,
to the extracted lna_core and bias_gm. We record its linearity here over the band and
the five corners, and check it against the transistors at 400 MHz. Figures of the model are tagged
model, and those of the transistors extracted (extracted lna_core and bias_gm).

The records are kept out of CI and are made with `make records` (benches/records.py), which takes the
card of each corner from `signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0 --out
build/records/CORNER`. The run of `make records` that wrote this note took 18.3 min with at
most three ngspice runs at a time, on the netlists built from commit 7801348. The
transistors were run at 400 MHz only, and the model's band records with open outputs only.
94 of the transistor decks were taken from an earlier run of `make records` on the netlists of commit 09d461f (RECORDS_EARLIER=build/records_earlier), whose extracted circuit at that corner differs from this one in the names of unlabelled nets only. Every model run and the card of each corner are of this run.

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
| tt | 3.84 | 3.71 | 3.14 | 1.73 | 0.66 | -0.16 |
| ss_hot | -4.02 | -3.99 | -3.88 | -3.49 | -2.90 | -1.95 |
| ss_cold | 6.34 | 5.41 | 3.31 | 0.73 | -0.57 | -1.35 |
| ff_cold | 4.16 | 4.03 | 3.50 | 2.12 | 1.01 | 0.11 |
| ff_hot | -4.43 | -4.42 | -4.38 | -4.24 | -4.01 | -3.60 |

## Model IIP3 at 400 and 410 MHz

This is the figure of the iip3 row in CI, from the model bench's own two-tone run on the same card
with open outputs. The figure that the model bench printed in the same signoff sim is given
alongside. The stretch row of the specification asks for at least -10 dBm at 400 MHz with 10 MHz
spacing.

| Corner | IIP3 (dBm, model) | Slopes | Model bench print (dBm) | Stretch row |
|---|---|---|---|---|
| tt | 1.73 | 0.995, 3.090 | 1.73 | met |
| ss_hot | -3.49 | 0.984, 3.002 | -3.49 | met |
| ss_cold | 0.73 | 0.998, 3.088 | 0.73 | met |
| ff_cold | 2.12 | 1.001, 3.127 | 2.12 | met |
| ff_hot | -4.24 | 0.981, 2.889 | -4.24 | met |

## Transistor two-tone at 400 and 410 MHz

The transistors are the circuit that the model is fitted to, as signoff prepared it for the model
bench of that corner (cells.spice and header.spice in build/records/CORNER/spec/model/CORNER),
placed in balun_lna and driven as above. The decks are kept in build/records/CORNER/transistors.
Each corner is run with the mixer loads, which is the product's figure, and with open outputs, which
is how the model bench runs the model.

A level set is fitted first at -35, -30 and -25 dBm, with a 5 ps step and again with the step
halved to 2.5 ps. It is refused when either fitted slope at either step is more than
0.1 from 1 or 3, and the levels are then moved down 5 dB, to -55, -50 and -45 dBm
at the lowest. A set is passed over as well, before the transistors run it, where the model's
two-tone on the same load, at the transistors' tolerances and slope limit, is refused there, so
that the two are compared on levels where both are clean. The change of IIP3 when the step is halved must stay within 0.2 dB.
Every transistor deck runs at reltol 1e-7 vntol 1e-10 abstol 1e-16, ten times tighter than the
model's decks, because at the default tolerances the IM3 of the lower levels was off by up to 1.4 dB.
The first model column is the model's two-tone on the same load at -35, -30 and -25 dBm, at the
model's own tolerances (the CI figure for open outputs). The next is the model on the same load at the
levels of the transistors' fit, at their tolerances and slope limit, as in the iip3_agree bench, and
the difference is taken from that one. The model's decks of these are matched_mixer.sp and
matched_open.sp in build/records/CORNER/records, each with every level of the sets.

| Corner | Outputs | Levels (dBm) | IIP3 (dBm, extracted) | Slopes (extracted) | IIP3 at 2.5 ps (dBm, extracted) | Change (dB) | IIP3 at -35 / -30 / -25 dBm (dBm, model) | IIP3 at the same levels (dBm, model) | Slopes (model) | Model less extracted (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | mixer loads | -45 / -40 / -35 | 2.92 | 1.000, 3.067 | 2.95 | +0.03 | 3.61 | 3.69 | 1.000, 2.993 | +0.76 |
| tt | open | -45 / -40 / -35 | 1.51 | 1.000, 3.096 | 1.44 | -0.07 | 1.73 | 1.97 | 1.000, 3.026 | +0.45 |
| ss_hot | mixer loads | -45 / -40 / -35 | 2.30 | 1.000, 3.030 | 2.31 | +0.01 | failed | 1.49 | 1.000, 3.050 | -0.81 |
| ss_hot | open | -45 / -40 / -35 | -3.02 | 0.999, 3.057 | -3.02 | -0.00 | -3.49 | -3.49 | 0.998, 3.002 | -0.48 |
| ss_cold | mixer loads | -45 / -40 / -35 | -2.07 | 1.001, 3.001 | -2.08 | -0.01 | -3.01 | -2.11 | 1.001, 3.070 | -0.05 |
| ss_cold | open | -35 / -30 / -25 | 0.40 | 0.997, 3.098 | 0.40 | +0.00 | 0.73 | 0.73 | 0.998, 3.087 | +0.33 |
| ff_cold | mixer loads | -40 / -35 / -30 | 2.83 | 1.000, 2.965 | 2.84 | +0.01 | 1.79 | 1.98 | 1.001, 3.025 | -0.86 |
| ff_cold | open | -40 / -35 / -30 | 2.91 | 1.000, 3.014 | 2.90 | -0.01 | 2.12 | 2.35 | 1.000, 3.037 | -0.56 |
| ff_hot | mixer loads | -45 / -40 / -35 | -1.77 | 0.999, 3.059 | -1.77 | -0.00 | -1.55 | -1.78 | 0.999, 2.989 | -0.00 |
| ff_hot | open | -40 / -35 / -30 | -4.16 | 0.994, 3.080 | -4.16 | +0.01 | -4.24 | -4.41 | 0.994, 2.962 | -0.24 |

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
| tt | -11.02 | -1.26 dB at -10 dBm | +13.94 | -11.40 | -1.15 dB at -11 dBm | -0.38 |
| ss_hot | -12.86 | -1.22 dB at -12 dBm | +15.16 | -15.05 | -1.01 dB at -15 dBm | -2.19 |
| ss_cold | -9.58 | -1.68 dB at -8 dBm | +7.51 | -10.00 | -1.70 dB at -9 dBm | -0.42 |
| ff_cold | -10.39 | -1.10 dB at -10 dBm | +13.22 | -9.67 | -1.17 dB at -9 dBm | +0.71 |
| ff_hot | -12.80 | -1.16 dB at -12 dBm | +11.03 | -13.78 | -1.35 dB at -13 dBm | -0.98 |

## IM3 at ff_hot with the mixer loads

Transistor two-tone of the extracted circuit at ff_hot with the mixer loads, as in the table above, with each group of fingers of the extracted core in turn replaced by its linear equivalent at the operating point (`benches/im3_swap.py ff_hot MBLD`, netlists of commit 7801348). IM3 at 390 MHz in dBc of the 400 MHz tone:

| Level (dBm) | as drawn | MBLD linear |
|---|---|---|
| -45 | -86.64 | -82.55 |
| -40 | -76.53 | -72.41 |
| -35 | -66.12 | -62.30 |
| -30 | -55.04 | -52.23 |
| -25 | -42.84 | -42.08 |
| -20 | -32.31 | -32.11 |

Fits over three levels, refused where a slope is more than 0.1 from 1 or 3:

- As drawn:
  - -45 / -40 / -35 dBm: -1.79 dBm, slopes 0.999 and 3.051
  - -40 / -35 / -30 dBm: intercept: slopes 1.00 and 3.14, not 1 and 3
  - -35 / -30 / -25 dBm: intercept: slopes 0.98 and 3.31, not 1 and 3
  - -30 / -25 / -20 dBm: intercept: slopes 0.95 and 3.22, not 1 and 3
- MBLD linear:
  - -45 / -40 / -35 dBm: -3.79 dBm, slopes 1.002 and 3.026
  - -40 / -35 / -30 dBm: -3.84 dBm, slopes 1.006 and 3.024
  - -35 / -30 / -25 dBm: -3.90 dBm, slopes 1.019 and 3.041
  - -30 / -25 / -20 dBm: -3.93 dBm, slopes 1.061 and 3.073

As drawn, 1 of the 4 level sets are accepted. With the bleeders MBLD1 and MBLD2 made linear, 4 are.

## Failures

Refused level sets are listed here as well, with the fit that refused them.

- IIP3 at 400 MHz with the mixer loads, ss_hot: intercept: slopes 1.00 and 3.39, not 1 and 3.
- tt, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (intercept: slopes 1.00 and 3.29, not 1 and 3), moved down.
- tt, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.11, not 1 and 3), moved down.
- tt, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 0.99 and 3.28, not 1 and 3), moved down.
- tt, extracted, open outputs: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.11, not 1 and 3), moved down.
- ss_hot, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 1.00 and 3.40, not 1 and 3), moved down.
- ss_hot, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.28, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -35 / -30 / -25 dBm refused (intercept: slopes 0.98 and 3.40, not 1 and 3), moved down.
- ss_hot, extracted, open outputs: level set -40 / -35 / -30 dBm refused (intercept: slopes 0.99 and 3.16, not 1 and 3), moved down.
- ss_cold, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 1.02 and 3.29, not 1 and 3), moved down.
- ss_cold, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (the model's fit there, intercept: slopes 1.00 and 3.20, not 1 and 3), moved down.
- ff_cold, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 1.00 and 3.12, not 1 and 3), moved down.
- ff_cold, extracted, open outputs: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 1.00 and 3.13, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 0.99 and 2.89, not 1 and 3), moved down.
- ff_hot, extracted, mixer loads: level set -40 / -35 / -30 dBm refused (intercept: slopes 1.00 and 3.14, not 1 and 3), moved down.
- ff_hot, extracted, open outputs: level set -35 / -30 / -25 dBm refused (the model's fit there, intercept: slopes 0.98 and 2.89, not 1 and 3), moved down.

# Linearity records of the model

The Verilog-A model of balun_lna (model/balun_lna.va) is fitted at each corner by the model bench,
to the extracted lna_core with the bias_gm schematic. We record its linearity here over the band and
the five corners. Every figure is from the model and is tagged model, except in the transistor check
at the end, where the figures of the transistors are tagged extracted. The records are kept out of
CI and are made with `make records` (benches/records.py), which takes the card of each corner from
`signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0 --out build/records/CORNER`.
The run that wrote this note took 6.7 min with at most three ngspice runs at a time.

The model is driven as in the two-tone run of the model bench. A 50 ohm source feeds RF_IN through
a 1 uF DC block, and EN and the trim pins (code 2) are set through pin_drive. The pad and mixer
fixtures are left out, because their diodes and switches are not in the model and leave a transient
floor above the IM3 of the lower levels. Levels are available power per tone. Every transient runs
200 ns, and the tones are read over the last 100 ns. That is one period of the 10 MHz spacing, so
every tone and IM3 product has a whole number of periods in it.

## IIP3 over the band

Two tones 10 MHz apart at -35, -30 and -25 dBm each. The intercept is that of the slope-1 and
slope-3 lines through the lower tone and the lower IM3 product, and it is refused when the fitted
slopes are more than 0.1 from 1 or 0.3 from 3. The table gives IIP3 in dBm (model) by lower tone.

| Corner | 50 MHz | 100 MHz | 200 MHz | 400 MHz | 600 MHz | 850 MHz |
|---|---|---|---|---|---|---|
| tt | -2.74 | -2.73 | -2.69 | -2.53 | -2.28 | -1.87 |
| ss_hot | -0.53 | -0.52 | -0.48 | -0.33 | -0.09 | 0.30 |
| ss_cold | -5.77 | -5.76 | -5.70 | -5.47 | -5.13 | -4.58 |
| ff_cold | -4.28 | -4.27 | -4.22 | -4.06 | -3.81 | -3.41 |
| ff_hot | 0.34 | 0.35 | 0.38 | 0.54 | 0.77 | 1.14 |

## Input 1 dB compression at 400 MHz

One tone, swept up from -30 dBm in 1 dB steps. P1dB is interpolated between the steps where the
gain has fallen 1 dB below its value at -30 dBm. The model has no headroom limit. Its only
nonlinearity is the low-order polynomial fitted to the transfer curves of the transistors, so P1dB
here is the compression of that polynomial. A compressive cubic alone gives P1dB = IIP3 - 9.6 dB,
and the last column is there to compare with it. A cubic of the same sign as the linear term expands
instead and never compresses, and P1dB then fails. The sweep stops at the first level past 1 dB of
compression, or at +10 dBm. A compressive cubic alone loses all its gain at its IIP3, so it
compresses within the sweep whenever its IIP3 is below +10 dBm.

| Corner | P1dB (dBm, model) | Gain change at the last level (model) | IIP3 - P1dB at 400 MHz (dB) |
|---|---|---|---|
| tt | failed | failed | failed |
| ss_hot | failed | failed | failed |
| ss_cold | failed | +11.68 dB at +10 dBm | failed |
| ff_cold | failed | +23.74 dB at +10 dBm | failed |
| ff_hot | failed | failed | failed |

## IIP3 at 400 and 410 MHz

This is the figure of the iip3 row in CI, from the model bench's own two-tone run on the same card.
The figure that the model bench printed in the same signoff sim is given alongside. The stretch row
of the specification asks for at least -10 dBm at 400 MHz with 10 MHz spacing.

| Corner | IIP3 (dBm, model) | Slopes | Model bench print (dBm) | Stretch row |
|---|---|---|---|---|
| tt | -2.53 | 1.012, 3.125 | -2.53 | met |
| ss_hot | -0.33 | 1.007, 3.081 | -0.33 | met |
| ss_cold | -5.47 | 1.025, 3.169 | -5.47 | met |
| ff_cold | -4.06 | 1.018, 3.168 | -4.06 | met |
| ff_hot | 0.54 | 1.006, 3.073 | 0.54 | met |

## Transistor check

The two-tone test is repeated on the transistors at tt and ss_cold, and the compression sweep at tt,
to show how far the polynomial of the model can be trusted. The circuit is the one the model is
fitted to, the extracted lna_core with the bias_gm schematic, as signoff prepared it for the model
bench of that corner (cells.spice and header.spice in build/records/CORNER/spec/model/CORNER). It is
placed in balun_lna and driven as the model is above, with the same options and window. The decks
are kept in build/records/CORNER/transistors. A transistor run takes close to a minute, so the check
is kept to the spot frequency.

Two tones at 400 and 410 MHz, at -35, -30 and -25 dBm each, with the slope limits given above. The
model column is the figure of the previous table.

| Corner | IIP3 (dBm, extracted) | Slopes (extracted) | IIP3 (dBm, model) | Model less extracted (dB) |
|---|---|---|---|---|
| tt | 2.01 | 1.000, 3.007 | -2.53 | -4.53 |
| ss_cold | -0.84 | 1.005, 2.728 | -5.47 | -4.64 |

One tone at 400 MHz at tt, one deck per level, swept up from -30 dBm in 2 dB steps. The sweep stops
at the first level where the gain has fallen 1 dB below its value at -30 dBm, or at 0 dBm. The model
columns are those of the 1 dB sweep above.

| Corner | P1dB (dBm, extracted) | Gain change at the last level (extracted) | IIP3 - P1dB (dB, extracted) | P1dB (dBm, model) | Gain change at the last level (model) |
|---|---|---|---|---|---|
| tt | -11.04 | -1.33 dB at -10 dBm | 13.05 | failed | failed |

## Failures

- tt: P1dB sweep at -12 dBm at node rf_in, the gain had changed +1.31 dB at -13 dBm: sweep18: ngspice failed (Timestep too small); see build/records/tt/records/sweep18.log.
- ss_hot: P1dB sweep at -11 dBm at node rf_in, the gain had changed +0.80 dB at -12 dBm: sweep19: ngspice failed (Timestep too small); see build/records/ss_hot/records/sweep19.log.
- P1dB, ss_cold: compression: the gain has not fallen 1 dB by 10 dBm (change +11.68 dB, a 1 dB rise at -15.53 dBm).
- P1dB, ff_cold: compression: the gain has not fallen 1 dB by 10 dBm (change +23.74 dB, a 1 dB rise at -14.85 dBm).
- ff_hot: P1dB sweep at -10 dBm at node rf_in, the gain had changed +1.02 dB at -11 dBm: sweep20: ngspice failed (Timestep too small); see build/records/ff_hot/records/sweep20.log.

# Mismatch and balance

The balance rows hold the output gain imbalance at most 1 dB and the phase error within 5 degrees
over 30 fixed-seed mismatch samples at each of the five corners. The sizes of the replicas and the
matched groups come from a sensitivity table, in which each device's threshold (MOSFET) or value
(resistor) is shifted by one sigma of the kit's own mismatch, one run per device, at tt.

## Sensitivity at tt

`make sensitivity` (the `sensitivity` bench of signoff/balun_lna.toml, run on the schematic) makes
the table. Sigma comes from a fixed-seed Monte Carlo of a single device of each size with the kit's
mismatch switched on. The deltas are changes of the largest in-band value against the unshifted run,
so a shift that moves the curve away from its peak reads smaller than it is.

| Device | Size | Sigma | Imbalance (dB) | Phase (deg) |
|---|---|---|---|---|
| MRCN (VCAS_N replica, bias_gm) | 2/0.25 um | 8.0 mV | -0.035 | -0.034 |
| MREP (M_CS replica) | 80/0.25 um | 1.27 mV | -0.034 | -0.071 |
| MCGR (M_CG replica) | 20/0.25 um | 2.53 mV | +0.033 | +0.023 |
| M_CS | 800/0.25 um | 0.40 mV | +0.033 | +0.024 |
| RKR (M_CG replica sink) | 1.41 x 10.02 um | 0.65 % | +0.027 | +0.019 |
| RLP | 5.73 x 6.67 um | 0.43 % | +0.026 | -0.071 |
| MAMPR (amplifier replica) | 40/0.25 um | 1.79 mV | +0.025 | +0.001 |
| MOCG (M_CG bias leg) | 10 x 40/1 um | 0.31 mV | +0.024 | +0.017 |
| MB | 32/0.25 um | 2.0 mV | +0.023 | +0.013 |
| RLN | 5.73 x 6.67 um | 0.43 % | -0.023 | +0.075 |

The first run of this table, on the tracking bias before its replicas were enlarged, had MREP at
40 um in the lead with 0.14 dB per sigma, RKR (0.35 um wide) at 0.06 dB and RAMP (one 0.71 um long
unit) at 0.055 dB. MREP was doubled and split on both sides of M_CS, RKR widened to 1.41 um, RAMP made
two units, the M_CG and amplifier replicas doubled, and R_K moved from 2.85 to 5.73 um wide after it
reached 0.06 dB in a later run. A further doubling of MREP to 160 um left the worst sample unchanged
for 1.2 mW more, so it was not kept.

## Thirty samples on the extracted core

From `signoff run signoff/balun_lna.toml` at commit 0d990e6 (extracted lna_core and bias_gm), on the
core of its second change with the drawn reference (doc/bias.md, doc/noise.md). Every drawn unit of
the reference and the mirrors takes its own mismatch draw:

| Corner | Imbalance without mismatch | Imbalance mean, sd, worst | Phase without mismatch | Phase mean, sd, worst |
|---|---|---|---|---|
| tt | 0.21 dB | 0.27, 0.10, 0.53 dB | 1.19 deg | 1.17, 0.20, 1.55 deg |
| ss_hot | 0.28 dB | 0.29, 0.08, 0.45 dB | 1.60 deg | 1.57, 0.29, 2.39 deg |
| ss_cold | 0.27 dB | 0.39, 0.12, 0.65 dB | 0.78 deg | 0.82, 0.20, 1.26 deg |
| ff_cold | 0.09 dB | 0.18, 0.09, 0.38 dB | 1.62 deg | 1.57, 0.18, 1.93 deg |
| ff_hot | 0.28 dB | 0.28, 0.10, 0.52 dB | 2.82 deg | 2.80, 0.29, 3.60 deg |

Both locked rows are met at every corner, and so are the project budgets of 0.3 dB and 3 degrees
without mismatch, by 0.016 dB and 0.18 degree at ff_hot.

The start-up pull-down of commit e8a7e45 added three devices to bias_gm. They take draws of their
own, so the devices after them draw differently and the 30 samples are a new set. The circuit
without mismatch is unchanged to the figures above. The signoff run of balun_lna on that commit (extracted core and bias) reads:

| Corner | Imbalance mean, sd, worst | Phase mean, sd, worst |
|---|---|---|
| tt | 0.29, 0.13, 0.65 dB (sample 23) | 1.20, 0.21, 1.63 deg (sample 23) |
| ss_hot | 0.30, 0.12, 0.62 dB (sample 23) | 1.57, 0.24, 2.22 deg (sample 15) |
| ss_cold | 0.41, 0.14, 0.83 dB (sample 23) | 0.85, 0.19, 1.45 deg (sample 23) |
| ff_cold | 0.20, 0.12, 0.51 dB (sample 23) | 1.61, 0.19, 1.98 deg (sample 15) |
| ff_hot | 0.27, 0.09, 0.52 dB (sample 24) | 2.82, 0.24, 3.49 deg (sample 15) |

The means moved by 0.02 dB at most, but sample 23 is the worst imbalance at four corners and
leaves 0.17 dB of the 1 dB row at ss_cold, against 0.35 dB with the earlier set. Which devices
sample 23 moves was not looked into. The sensitivity table above is from the
design at 0.25 um before the reference and the core changed, and `make sensitivity` was not rerun.

The bias spread no longer drives the balance. Before the matched reference, sample 1 drew about
28 % more reference current at every corner, and at the ss_hot_lowres crossing it took M_B and the
bleeders out of saturation (1.03 dB). signoff/crossings.toml now holds the imbalance under mismatch
at the three crossings, 0.81 dB at worst (ff_cold_highres, doc/crossings.md).

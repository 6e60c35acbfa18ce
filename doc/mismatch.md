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
| MAMPR (amplifier replica) | 40/0.25 um | 1.79 mV | +0.035 | +0.005 |
| MRCN (VCAS_N replica, bias_gm) | 2/0.25 um | 8.0 mV | -0.033 | -0.033 |
| M_CS | 800/0.25 um | 0.40 mV | +0.033 | +0.024 |
| MCGR (M_CG replica) | 16/0.25 um | 2.83 mV | +0.031 | +0.024 |
| RLP | 5.73 x 6.67 um | 0.43 % | +0.027 | -0.070 |
| MOCG (M_CG bias leg) | 8 x 40/1 um | 0.35 mV | +0.026 | +0.020 |
| MB | 32/0.25 um | 2.0 mV | +0.023 | +0.014 |
| RKR | 1.41 x 15 um | 0.50 % | +0.021 | +0.016 |
| RLN | 5.73 x 6.67 um | 0.43 % | -0.021 | +0.083 |
| MREP (M_CS replica) | 80/0.25 um | 1.27 mV | -0.018 | -0.073 |

The first run of this table, on the tracking bias before its replicas were enlarged, had MREP at
40 um in the lead with 0.14 dB per sigma, RKR (0.35 um wide) at 0.06 dB and RAMP (one 0.71 um long
unit) at 0.055 dB. MREP was doubled and split on both sides of M_CS, RKR widened to 1.41 um, RAMP made
two 2.5 um units, and the M_CG and amplifier replicas doubled. A further doubling of MREP to 160 um
left the worst sample unchanged (1.05 dB) for 1.2 mW more, so it was not kept.

## Thirty samples on the extracted core

From `signoff run signoff/balun_lna.toml` (extracted lna_core, bias_gm schematic):

| Corner | Imbalance without mismatch | Imbalance mean, sd, worst | Phase without mismatch | Phase mean, sd, worst |
|---|---|---|---|---|
| tt | 0.27 dB | 0.37, 0.16, 0.76 dB | 2.26 deg | 2.30, 0.20, 2.71 deg |
| ss_hot | 0.37 dB | 0.40, 0.19, 0.81 dB | 2.55 deg | 2.75, 0.47, 4.15 deg |
| ss_cold | 0.29 dB | 0.52, 0.21, 1.05 dB | 2.21 deg | 2.25, 0.27, 2.67 deg |
| ff_cold | 0.14 dB | 0.27, 0.17, 0.77 dB | 2.25 deg | 2.25, 0.27, 2.79 deg |
| ff_hot | 0.31 dB | 0.33, 0.17, 0.67 dB | 2.62 deg | 2.74, 0.41, 3.96 deg |

The phase row is met at every corner. The imbalance row misses in one sample of 150 (ss_cold,
sample 4, 1.05 dB). The imbalance without mismatch rises by about 0.4 dB from the bottom to the top
of the band, because CEQ lowers OUT_N at the top of the band while it matches the phase, and that
slope takes most of the margin. The row stands in signoff/pending.

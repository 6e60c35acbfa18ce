# Crossings

The locked corners move process, supply, temperature and the passives together. Three crossings
that they leave out are run by signoff/crossings.toml on the extracted core and the extracted
bias, with the short benches: ac, noise, margins and startup. The limits are the
specification's, and the project budgets for balance without mismatch.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_lowres | ss | 1.62 V | 125 C | low |
| ff_cold_highres | ff | 1.98 V | -40 C | high |
| sf_hot | sf | 1.62 V | 125 C | high |

## Results

From `signoff run signoff/crossings.toml` at commit e3fc553, on the extracted core and bias:

| Row | Limit | tt | ss_hot_lowres | ff_cold_highres | sf_hot |
|---|---|---|---|---|---|
| Gain | at least 13 dB | 21.12 | 20.40 | 21.56 | 20.58 |
| Imbalance without mismatch | at most 0.3 dB | 0.21 | 0.34 | 0.48 | 0.19 |
| Phase error without mismatch | at most 3 deg | 1.19 | 2.85 | 0.67 | 0.88 |
| NF | at most 5.5 dB | 4.38 | 5.13 | 3.54 | 5.46 |
| Saturation margin | at least 0.1 V | 0.154 | 0.115 | 0.175 | 0.141 |
| Start-up settling | at most 20 us | 5.90 | 4.05 | 8.15 | 6.83 |
| Imbalance, worst of 30 mismatch samples | at most 1 dB | | 0.60 | 0.81 | 0.38 |
| Saturation margin, least of 30 mismatch samples | at least 0.05 V | | 0.076 | 0.156 | 0.117 |

The bias starts and settles at every crossing, every transistor keeps 0.1 V above saturation
without mismatch and 0.05 V in every mismatch sample, and the gain holds with 7 dB to spare. The
tightest margin is at M_B with slow transistors and low resistors at 125 C, where the constant-gm
currents and drops are largest and where R_LN was sized (doc/noise.md). The skewed corner at 125 C
has the worst NF, 5.46 dB, for the same reason as the hot locked corners. It was 0.02 dB over the
limit before the reference was drawn and re-centred (doc/bias.md), which gave 2.4 % more current.
The fast, cold corner with high resistors has the largest imbalance, because the gm of M_CS at
L = 0.22 um and 1.5 times the reference density drifts against that of M_CG. The imbalance without
mismatch at two crossings stands in signoff/pending.

The imbalance and saturation rows under mismatch were added with the matched reference
(doc/bias.md). Before it, sample 1 at ss_hot_lowres drew about 28 % more reference current, and
the larger drop in R_LN took M_B and the bleeders out of saturation (1.03 dB of imbalance). With
the matched reference the same crossing read 0.83 dB at worst, and ff_cold_highres 0.97 dB. With the
reference drawn, each of its units taking its own mismatch draw, and RRCP in wider segments, they
read 0.60 and 0.81 dB.

# Crossings

The locked corners move process, supply, temperature and the passives together. Three crossings
that they leave out are run by signoff/crossings.toml on the extracted core with the bias_gm
schematic, with the short benches: ac, noise, margins and startup. The limits are the
specification's, and the project budgets for balance without mismatch.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_lowres | ss | 1.62 V | 125 C | low |
| ff_cold_highres | ff | 1.98 V | -40 C | high |
| sf_hot | sf | 1.62 V | 125 C | high |

## Results

From `signoff run signoff/crossings.toml`:

| Row | Limit | tt | ss_hot_lowres | ff_cold_highres | sf_hot |
|---|---|---|---|---|---|
| Gain | at least 13 dB | 21.12 | 20.97 | 20.99 | 20.42 |
| Imbalance without mismatch | at most 0.3 dB | 0.16 | 0.34 | 0.50 | 0.33 |
| Phase error without mismatch | at most 3 deg | 1.62 | 1.85 | 1.08 | 1.18 |
| NF | at most 5.5 dB | 4.86 | 5.58 | 4.09 | 6.13 |
| Saturation margin | at least 0.1 V | 0.164 | 0.103 | 0.180 | 0.148 |
| Start-up settling | at most 20 us | 6.73 | 4.90 | 9.14 | 7.64 |

The bias starts and settles at every crossing, every transistor keeps 0.1 V above saturation, and
the gain holds with 7 dB to spare. The tightest margin is at the VCAS_P source leg in bias_gm with
slow transistors and low resistors at 125 C, where the constant-gm currents and drops are largest.
The skewed corner at 125 C has the worst NF, for the same reason as the hot locked corners, and the
fast, cold corner with high resistors has the largest imbalance, which M_CS at L = 0.22 um raised
from 0.40 to 0.50 dB. NF and the imbalance without mismatch stand in signoff/pending, NF at two
crossings and the imbalance at all three.

The balance under mismatch is not a row of this configuration. It was run once by hand, 30 samples
of the ac bench at each crossing (a copy of signoff/crossings.toml with the mismatch row of
balun_lna.toml added, `signoff sim ... ac --samples 30`). The imbalance reads 0.78 dB at worst at
ff_cold_highres and 0.54 dB at sf_hot, but 1.03 dB at ss_hot_lowres for sample 1, against 1 dB.
That sample draws about 28% more reference current, and the larger drop in R_LN takes M_B and the
bleeders out of saturation. The design before M_CS went to 0.22 um read 1.46 dB there for the same
sample. The case stands in signoff/pending.

The crossing of slow transistors with low resistors was first run by hand on the first bias, where
the saturation margin was -0.026 V, the gain 13.49 dB and NF 6.56 dB.

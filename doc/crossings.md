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
| Gain | at least 13 dB | 21.21 | 21.03 | 21.10 | 20.57 |
| Imbalance without mismatch | at most 0.3 dB | 0.10 | 0.27 | 0.40 | 0.29 |
| Phase error without mismatch | at most 3 deg | 2.44 | 2.08 | 2.26 | 2.17 |
| NF | at most 5.5 dB | 4.98 | 5.72 | 4.19 | 6.26 |
| Saturation margin | at least 0.1 V | 0.163 | 0.103 | 0.177 | 0.147 |
| Start-up settling | at most 20 us | 6.71 | 4.91 | 9.04 | 7.68 |

The bias starts and settles at every crossing, every transistor keeps 0.1 V above saturation, and
the gain holds with 7 dB to spare. The tightest margin is at the VCAS_P source leg in bias_gm with
slow transistors and low resistors at 125 C, where the constant-gm currents and drops are largest.
The skewed corner at 125 C has the worst NF, for the same reason as the hot locked corners, and the
fast, cold corner with high resistors has the largest imbalance. Those two rows stand in
signoff/pending.

The crossing of slow transistors with low resistors was first run by hand on the first bias, where
the saturation margin was -0.026 V, the gain 13.49 dB and NF 6.56 dB.

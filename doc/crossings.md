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
| Gain | at least 13 dB | 20.82 | 20.71 | 20.64 | 20.09 |
| Imbalance without mismatch | at most 0.3 dB | 0.27 | 0.41 | 0.65 | 0.47 |
| Phase error without mismatch | at most 3 deg | 2.26 | 2.41 | 1.85 | 2.18 |
| NF | at most 5.5 dB | 4.84 | 5.56 | 4.09 | 6.16 |
| Saturation margin | at least 0.1 V | 0.150 | 0.085 | 0.177 | 0.134 |
| Start-up settling | at most 20 us | 7.46 | 5.60 | 9.84 | 9.04 |

The bias starts and settles at every crossing, and the gain holds with 7 dB to spare. Slow
transistors with low resistors at 125 C leave the VCAS_P source leg in bias_gm 0.085 V above
saturation, short of the 0.1 V margin, because the constant-gm currents and drops are largest there.
The skewed corner at 125 C has the worst NF, for the same reason as the hot locked corners. The
balance misses follow the temperature spread of gm_CG against gm_CS. These rows stand in
signoff/pending.

The crossings were first run by hand on the first bias (ss transistors, low resistors, 1.62 V,
125 C), where the saturation margin was -0.026 V, the gain 13.49 dB and NF 6.56 dB.

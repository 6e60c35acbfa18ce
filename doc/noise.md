# Noise budget

The balun-LNA cancels the noise of its matching device and leaves that of its cancelling stage. M_CG
sets the 50 ohm match, so its channel noise appears at D_CG and at RF_IN with opposite signs, and
the CS stage adds the RF_IN part to OUT_N in phase with the D_CG part at OUT_P. What remains in the
differential output is the noise of M_CS itself, of the devices around node X, of the loads and of
the sink R_K at the input.

We split the noise factor F into the share of each device from ngspice's per-device noise list, with
the fingers of the extracted core summed by their role in the schematic. The figures of this section
are from the design before the change described at the end. At tt and 400 MHz the core
holds 1.68 of F - 1 = 1.73, the mixer fixtures 0.055 and bias_gm about 0.001.

- M_CS is the largest term everywhere, 0.64 of F at tt and 0.93 at ss_hot. Its noise is the price of
  cancellation. The constant-gm bias holds its gm, so its share grows mostly with temperature.
- M_B comes second (0.37 to 0.55). Its source at X sees the low input resistance of the bleed
  cascode M_BLD, which shares its gate, rather than the output resistance of M_CS, so most of its
  channel noise reaches OUT_N. M_BLD adds 0.13 to 0.14 through the same node.
- The loads R_LP and R_LN add 0.30 to 0.42 together. R_K adds 0.13 at tt, which is Rs / R_K scaled by 300 K
  over the source's 290 K, because its noise current enters RF_IN exactly as the source's does.
- M_CG is small at 400 MHz (0.07 at tt) and grows with frequency to 0.26 at tt and 0.48 at ss_hot
  at 864 MHz, as the phase of the CS path drifts from that of the CG path and the cancellation
  weakens. The boost amplifier (M_AMP, R_AMP, R_S) follows it, from 0.03 at tt and 400 MHz to 0.19
  at ss_hot and 864 MHz.
- The 2 kohm baseband resistor behind the closed switch of each mixer load adds about 0.03 per
  output. The shorted dummies at the array ends add nothing.

F agrees with the noise bench at the same corners: `signoff sim signoff/balun_lna.toml noise` reads
NF 4.37 dB at tt and 400 MHz, and 6.01 dB at ss_hot and 864 MHz, its largest in band there.

## Method

`make noise-budget CORNER=tt` runs the command bench noise_budget at one corner and prints the
tables. The deck is the noise bench's circuit with the same fixtures and the 290 K source, and it
runs `.noise` with one summary point at each spot frequency. We count each device once:

- a MOSFET by its total, never by its parts (id, 1overf, rd, rbdb and the others),
- a res_high_po by its two elements (rbody and rhead), never by their thermal and 1overf parts,
- a diode or a plain resistor by its total.

Every extracted device of lna_core takes its role from the schematic device with the same drain and
source (in either order) and gate, or the same two resistor terminals. A device whose drain, source
and gate share one net is a dummy. A device that matches nothing, a list that is missing or
unreadable, or a sum of the counted entries more than 1 % from the total output noise fails the
bench. Contributors above 5 % of F - 1 are in bold, and those below 0.1 % are lumped into one row.

Note that the deck must run with the project's ngspice settings, which `signoff sim` supplies (HSPICE
compatibility among them). Without them the same circuit reads NF 0.24 dB lower at tt and 400 MHz.

## Before the change

On the design of commit 598353e, with the extracted lna_core and the bias_gm schematic, as signoff
simulates it. Shares are parts of F, and the source is 1.

### tt, 400 MHz

From `make noise-budget CORNER=tt` (`signoff sim signoff/balun_lna.toml noise_budget --corner tt --samples 0`), extracted core with the bias schematic.

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.642** | **37.0 %** |
| **M_B** | lna_core | 2 | **0.372** | **21.5 %** |
| **R_LP** | lna_core | 1 | **0.155** | **9.0 %** |
| **R_LN** | lna_core | 1 | **0.140** | **8.1 %** |
| **M_BLD** | lna_core | 4 | **0.131** | **7.6 %** |
| **R_K** | lna_core | 1 | **0.129** | **7.4 %** |
| M_CG | lna_core | 8 | 0.070 | 4.0 % |
| mixp.ron | fixture | 1 | 0.028 | 1.6 % |
| mixn.ron | fixture | 1 | 0.025 | 1.4 % |
| R_AMP | lna_core | 2 | 0.017 | 1.0 % |
| M_AMP | lna_core | 16 | 0.013 | 0.7 % |
| M_A | lna_core | 8 | 0.004 | 0.2 % |
| R_S | lna_core | 4 | 0.003 | 0.1 % |
| 61 smaller contributors | | 77 | 0.005 | 0.3 % |

F = 2.734, F - 1 = 1.734, NF = 4.37 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -9.6e-10 %.

### tt, 864 MHz

From `make noise-budget CORNER=tt` (`signoff sim signoff/balun_lna.toml noise_budget --corner tt --samples 0`), extracted core with the bias schematic.

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.649** | **30.3 %** |
| **M_B** | lna_core | 2 | **0.449** | **20.9 %** |
| **M_CG** | lna_core | 8 | **0.259** | **12.1 %** |
| **R_LP** | lna_core | 1 | **0.175** | **8.2 %** |
| **R_LN** | lna_core | 1 | **0.157** | **7.3 %** |
| **M_BLD** | lna_core | 4 | **0.133** | **6.2 %** |
| **R_K** | lna_core | 1 | **0.129** | **6.0 %** |
| R_AMP | lna_core | 2 | 0.056 | 2.6 % |
| M_AMP | lna_core | 16 | 0.042 | 2.0 % |
| mixp.ron | fixture | 1 | 0.031 | 1.5 % |
| mixn.ron | fixture | 1 | 0.028 | 1.3 % |
| M_A | lna_core | 8 | 0.021 | 1.0 % |
| R_S | lna_core | 4 | 0.006 | 0.3 % |
| 61 smaller contributors | | 77 | 0.008 | 0.4 % |

F = 3.143, F - 1 = 2.143, NF = 4.97 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -1.7e-09 %.

### ss_hot, 400 MHz

From `make noise-budget CORNER=ss_hot` (`signoff sim signoff/balun_lna.toml noise_budget --corner ss_hot --samples 0`), extracted core with the bias schematic.

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.927** | **40.6 %** |
| **M_B** | lna_core | 2 | **0.426** | **18.6 %** |
| **R_LP** | lna_core | 1 | **0.198** | **8.7 %** |
| **R_LN** | lna_core | 1 | **0.159** | **7.0 %** |
| **M_CG** | lna_core | 8 | **0.144** | **6.3 %** |
| **R_K** | lna_core | 1 | **0.143** | **6.3 %** |
| **M_BLD** | lna_core | 4 | **0.139** | **6.1 %** |
| R_AMP | lna_core | 2 | 0.034 | 1.5 % |
| mixp.ron | fixture | 1 | 0.034 | 1.5 % |
| M_AMP | lna_core | 16 | 0.028 | 1.2 % |
| mixn.ron | fixture | 1 | 0.027 | 1.2 % |
| M_A | lna_core | 8 | 0.009 | 0.4 % |
| R_S | lna_core | 4 | 0.006 | 0.3 % |
| mixp.on | fixture | 1 | 0.003 | 0.1 % |
| 60 smaller contributors | | 76 | 0.007 | 0.3 % |

F = 3.283, F - 1 = 2.283, NF = 5.16 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +5.2e-09 %.

### ss_hot, 864 MHz

From `make noise-budget CORNER=ss_hot` (`signoff sim signoff/balun_lna.toml noise_budget --corner ss_hot --samples 0`), extracted core with the bias schematic.

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.930** | **31.1 %** |
| **M_B** | lna_core | 2 | **0.554** | **18.5 %** |
| **M_CG** | lna_core | 8 | **0.479** | **16.0 %** |
| **R_LP** | lna_core | 1 | **0.231** | **7.7 %** |
| **R_LN** | lna_core | 1 | **0.185** | **6.2 %** |
| R_K | lna_core | 1 | 0.143 | 4.8 % |
| M_BLD | lna_core | 4 | 0.140 | 4.7 % |
| R_AMP | lna_core | 2 | 0.098 | 3.3 % |
| M_AMP | lna_core | 16 | 0.082 | 2.7 % |
| M_A | lna_core | 8 | 0.046 | 1.5 % |
| mixp.ron | fixture | 1 | 0.040 | 1.3 % |
| mixn.ron | fixture | 1 | 0.032 | 1.1 % |
| R_S | lna_core | 4 | 0.013 | 0.4 % |
| mixp.on | fixture | 1 | 0.006 | 0.2 % |
| mixn.on | fixture | 1 | 0.005 | 0.2 % |
| M_AC | lna_core | 2 | 0.004 | 0.1 % |
| 58 smaller contributors | | 73 | 0.004 | 0.1 % |

F = 3.990, F - 1 = 2.990, NF = 6.01 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +6.6e-10 %.

## After the change

The change moved M_CS and its replica MREP from L = 0.25 to 0.22 um at the same W/L (704 and
70.4 um), M_CG from 130 to 126 um to recentre the balance, and CEQ from 0.07 to 0.09 pF to hold the
phase of the faster CS path. The shorter M_CS has 23% less gate area, so the input node carries
less capacitance. That is where the gain is: the M_CG residue at 864 MHz falls (from 0.48 to 0.43
at ss_hot), the worst S11 improves from -9.17 to -10.03 dB, and NF at the top of the band falls by
0.15 dB at ss_hot and 0.10 dB at ff_hot. M_CS itself, M_B, the bleeders and the loads keep their
shares, because the currents and the split did not change. The attempts on those terms, and why
they were not kept, are in doc/failures.md.

The tables come from the design of this change, extracted lna_core with the bias_gm schematic, each
from `make noise-budget CORNER=...` (`signoff sim signoff/balun_lna.toml noise_budget --corner ... --samples 0`).
ff_hot is added because it is as bad as ss_hot now.

### tt, 400 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.662** | **38.2 %** |
| **M_B** | lna_core | 2 | **0.366** | **21.1 %** |
| **R_LP** | lna_core | 1 | **0.155** | **8.9 %** |
| **R_LN** | lna_core | 1 | **0.138** | **8.0 %** |
| **R_K** | lna_core | 1 | **0.129** | **7.5 %** |
| **M_BLD** | lna_core | 4 | **0.128** | **7.4 %** |
| M_CG | lna_core | 8 | 0.063 | 3.6 % |
| mixp.ron | fixture | 1 | 0.028 | 1.6 % |
| mixn.ron | fixture | 1 | 0.025 | 1.4 % |
| R_AMP | lna_core | 2 | 0.015 | 0.9 % |
| M_AMP | lna_core | 16 | 0.011 | 0.6 % |
| M_A | lna_core | 8 | 0.004 | 0.2 % |
| R_S | lna_core | 4 | 0.002 | 0.1 % |
| 61 smaller contributors | | 77 | 0.005 | 0.3 % |

F = 2.731, F - 1 = 1.731, NF = 4.36 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -1.3e-09 %.

### tt, 864 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.659** | **32.0 %** |
| **M_B** | lna_core | 2 | **0.420** | **20.4 %** |
| **M_CG** | lna_core | 8 | **0.226** | **11.0 %** |
| **R_LP** | lna_core | 1 | **0.173** | **8.4 %** |
| **R_LN** | lna_core | 1 | **0.150** | **7.3 %** |
| **R_K** | lna_core | 1 | **0.129** | **6.3 %** |
| **M_BLD** | lna_core | 4 | **0.128** | **6.2 %** |
| R_AMP | lna_core | 2 | 0.047 | 2.3 % |
| M_AMP | lna_core | 16 | 0.036 | 1.7 % |
| mixp.ron | fixture | 1 | 0.031 | 1.5 % |
| mixn.ron | fixture | 1 | 0.027 | 1.3 % |
| M_A | lna_core | 8 | 0.020 | 1.0 % |
| R_S | lna_core | 4 | 0.005 | 0.3 % |
| 61 smaller contributors | | 77 | 0.007 | 0.4 % |

F = 3.060, F - 1 = 2.060, NF = 4.86 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +6.5e-11 %.

### ss_hot, 400 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.932** | **41.0 %** |
| **M_B** | lna_core | 2 | **0.424** | **18.7 %** |
| **R_LP** | lna_core | 1 | **0.198** | **8.7 %** |
| **R_LN** | lna_core | 1 | **0.159** | **7.0 %** |
| **R_K** | lna_core | 1 | **0.143** | **6.3 %** |
| **M_BLD** | lna_core | 4 | **0.140** | **6.1 %** |
| **M_CG** | lna_core | 8 | **0.134** | **5.9 %** |
| mixp.ron | fixture | 1 | 0.034 | 1.5 % |
| R_AMP | lna_core | 2 | 0.032 | 1.4 % |
| mixn.ron | fixture | 1 | 0.027 | 1.2 % |
| M_AMP | lna_core | 16 | 0.026 | 1.1 % |
| M_A | lna_core | 8 | 0.008 | 0.4 % |
| R_S | lna_core | 4 | 0.005 | 0.2 % |
| mixp.on | fixture | 1 | 0.003 | 0.1 % |
| 60 smaller contributors | | 76 | 0.006 | 0.3 % |

F = 3.272, F - 1 = 2.272, NF = 5.15 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +1.4e-09 %.

### ss_hot, 864 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.919** | **32.2 %** |
| **M_B** | lna_core | 2 | **0.517** | **18.1 %** |
| **M_CG** | lna_core | 8 | **0.428** | **15.0 %** |
| **R_LP** | lna_core | 1 | **0.229** | **8.0 %** |
| **R_LN** | lna_core | 1 | **0.176** | **6.2 %** |
| **R_K** | lna_core | 1 | **0.143** | **5.0 %** |
| M_BLD | lna_core | 4 | 0.138 | 4.8 % |
| R_AMP | lna_core | 2 | 0.086 | 3.0 % |
| M_AMP | lna_core | 16 | 0.072 | 2.5 % |
| M_A | lna_core | 8 | 0.044 | 1.5 % |
| mixp.ron | fixture | 1 | 0.039 | 1.4 % |
| mixn.ron | fixture | 1 | 0.030 | 1.1 % |
| R_S | lna_core | 4 | 0.011 | 0.4 % |
| mixp.on | fixture | 1 | 0.006 | 0.2 % |
| mixn.on | fixture | 1 | 0.004 | 0.2 % |
| M_AC | lna_core | 2 | 0.004 | 0.1 % |
| 58 smaller contributors | | 73 | 0.003 | 0.1 % |

F = 3.851, F - 1 = 2.851, NF = 5.86 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -1.4e-10 %.

### ff_hot, 400 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.987** | **41.6 %** |
| **M_B** | lna_core | 2 | **0.437** | **18.4 %** |
| **R_LP** | lna_core | 1 | **0.228** | **9.6 %** |
| **R_K** | lna_core | 1 | **0.190** | **8.0 %** |
| **R_LN** | lna_core | 1 | **0.187** | **7.9 %** |
| **M_BLD** | lna_core | 4 | **0.133** | **5.6 %** |
| M_CG | lna_core | 8 | 0.093 | 3.9 % |
| mixp.ron | fixture | 1 | 0.037 | 1.6 % |
| mixn.ron | fixture | 1 | 0.030 | 1.3 % |
| R_AMP | lna_core | 2 | 0.018 | 0.8 % |
| M_AMP | lna_core | 16 | 0.014 | 0.6 % |
| M_A | lna_core | 8 | 0.006 | 0.2 % |
| mixp.on | fixture | 1 | 0.003 | 0.1 % |
| mixn.on | fixture | 1 | 0.002 | 0.1 % |
| 60 smaller contributors | | 79 | 0.008 | 0.3 % |

F = 3.373, F - 1 = 2.373, NF = 5.28 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +2.2e-10 %.

### ff_hot, 864 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 80 | **0.992** | **34.9 %** |
| **M_B** | lna_core | 2 | **0.518** | **18.2 %** |
| **M_CG** | lna_core | 8 | **0.328** | **11.5 %** |
| **R_LP** | lna_core | 1 | **0.253** | **8.9 %** |
| **R_LN** | lna_core | 1 | **0.207** | **7.3 %** |
| **R_K** | lna_core | 1 | **0.190** | **6.7 %** |
| M_BLD | lna_core | 4 | 0.134 | 4.7 % |
| R_AMP | lna_core | 2 | 0.056 | 2.0 % |
| M_AMP | lna_core | 16 | 0.045 | 1.6 % |
| mixp.ron | fixture | 1 | 0.041 | 1.4 % |
| mixn.ron | fixture | 1 | 0.034 | 1.2 % |
| M_A | lna_core | 8 | 0.028 | 1.0 % |
| R_S | lna_core | 4 | 0.005 | 0.2 % |
| mixp.on | fixture | 1 | 0.004 | 0.2 % |
| mixn.on | fixture | 1 | 0.004 | 0.1 % |
| 59 smaller contributors | | 75 | 0.007 | 0.2 % |

F = 3.845, F - 1 = 2.845, NF = 5.85 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +6.6e-10 %.

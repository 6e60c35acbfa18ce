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

## Capacitance at RF_IN and at X

The band-top rise of the budget (M_CG, the boost amplifier and M_B at 864 MHz against 400 MHz) is set
by the capacitance at RF_IN and at X. The command bench node_cap
(`signoff sim signoff/balun_lna.toml node_cap --corner tt --samples 0`, add `--schematic` for the
schematic) breaks both down part by part. It flattens lna_core (the schematic leaves, or the
extracted core as it is), puts a 0 V sense source in series with every element on RF_IN and on the
far plates of the two input couplings (G_CS behind C_C, G_AMP behind C_IN), and runs one operating
point and one AC point at 400 and 864 MHz in the ac bench circuit. How each figure is got:

- A part on RF_IN is Im(I / V(RF_IN)) / omega, with I the AC current into it.
- A coupling capacitor is not a part of its own. The current through it (with the extracted
  capacitor in parallel with it) is shared among what hangs behind it, so the M_CS gate, the bottom
  plate and the gate resistor each carry their own share of the input current.
- The M_CS gate is split with the kit's operating-point capacitances: the gate-drain part is the
  overlap (`@m...[cgdo]`, or `[cgso]` for a finger drawn with X on its source side) less the
  intrinsic gate-drain term (`[cgd]`), summed over the fingers, times 1 - V(X) / V(G_CS) and referred
  to the pin by V(G_CS) / V(RF_IN). The rest of the gate current is the gate-source and bulk part.
  The kit reports the intrinsic terms in the device's own drain-source orientation and the overlap
  and junction terms in the netlist's, and a single-device AC check at tt (13.27 fF of gate
  capacitance against cgg + cgso + cgdo) confirmed that cgg holds no overlap.
- M_CG is split the same way: its capacitance is the source's operating-point terms (`[css]`,
  overlap, junction `[capbs]`, and `[csg]`, `[csd]` with the AC voltages of the gate and D_CG). The
  rest of its current is the phase of the boosted G_M (the amplifier pole), which reads as a negative
  capacitance: it lowers Im(Y_in), which helps S11, but it does not take part in the cancellation.
- Wiring is the extracted netlist's capacitors, each counted on the net that it loads: on RF_IN,
  behind a coupling (by the other net: VSS, X, the rest), or on X. The pad and ESD are the bench
  fixture, and the top wire of balun_lna (50 fF) is its estimate in the top wire loads.
- X is the operating-point capacitance of each terminal on X to AC ground (intrinsic self term,
  gate overlap, junction) and the extracted capacitors on X.

### As built and after the change

Columns "as built" are the drawn core (extracted lna_core, bias_gm schematic,
`signoff sim signoff/balun_lna.toml node_cap --corner tt,ss_hot --samples 0`). Columns "after" are
the core of the change below, estimated as drawn: its schematic with the current extraction's
wiring and finger junctions (`make wired BENCH=node_cap CORNER=tt`, and `CORNER=ss_hot`; the estimate
is described under Estimate of the drawn core). Figures in fF at 864 MHz; 400 MHz differs by less
than 15 fF in every row.

| Part at RF_IN, 864 MHz | as built tt | as built ss_hot | after, tt | after, ss_hot |
|---|---:|---:|---:|---:|
| M_CS gate-source and bulk (behind C_C) | 832 | 826 | 669 | 663 |
| M_CS gate-drain, Miller (behind C_C) | 553 | 577 | 426 | 458 |
| M_AMP (behind C_IN) | 290 | 287 | 156 | 154 |
| M_CG source, with the boosted gate swing | 205 | 208 | 182 | 185 |
| bottom plate of C_C, far-plate wiring to VSS | 205 | 207 | 208 | 209 |
| pad and ESD (bench fixture) | 190 | 203 | 190 | 203 |
| wiring on RF_IN (to VSS, D_CG, G_CG and the rest) | 82 | 82 | 82 | 83 |
| far-plate wiring of C_C to X (with the X swing) | 74 | 79 | 71 | 78 |
| RF_IN top wiring of balun_lna (estimate) | 50 | 50 | 50 | 50 |
| bottom plate of C_IN, far-plate wiring to VSS | 42 | 42 | 43 | 44 |
| far-plate wiring of C_IN to other nets | 35 | 36 | 36 | 36 |
| far-plate wiring of C_C to other nets | 11 | 11 | 11 | 11 |
| far-plate wiring of C_IN to X (with the X swing) | 5 | 6 | 5 | 5 |
| R_K | 2 | 3 | 3 | 3 |
| R_G of M_CS (behind C_C) | 1 | 1 | 1 | 1 |
| R_G of M_AMP (behind C_IN) | 1 | 1 | 1 | 1 |
| phase of the boosted G_M (M_CG current, not a capacitance) | -355 | -361 | -263 | -267 |
| total | 2223 | 2258 | 1871 | 1918 |

| Column | Capacitive parts (fF) | a | Gain G_CS to X | M_CS gate-drain (fF) |
|---|---:|---:|---:|---:|
| as built, tt | 2578 | 0.920 | 2.21 | 189 |
| as built, ss_hot | 2619 | 0.927 | 2.47 | 184 |
| after, tt | 2134 | 0.934 | 2.05 | 151 |
| after, ss_hot | 2185 | 0.939 | 2.36 | 148 |

| Part at X | as built tt | as built ss_hot | after, tt | after, ss_hot |
|---|---:|---:|---:|---:|
| M_CS drain junction and intrinsic | 219 | 251 | 177 | 204 |
| M_CS gate-drain overlap | 183 | 177 | 143 | 138 |
| wiring X to VSS | 127 | 127 | 127 | 127 |
| M_BLD source (gate-source, junction) | 94 | 99 | 106 | 112 |
| M_B source (gate-source, junction) | 47 | 49 | 53 | 56 |
| wiring X to other nets | 34 | 34 | 34 | 34 |
| wiring X to the M_CS gate | 25 | 25 | 25 | 25 |
| total | 730 | 762 | 666 | 696 |

On the redrawn core with the matched reference, `signoff sim signoff/balun_lna.toml node_cap --corner
tt --samples 0` reads a total of 1858 fF at RF_IN at 864 MHz (1871 fF in the estimate above) and
643 fF at X.

What the tables show:

- The M_CS gate is the largest part, 1.39 pF at tt as built, and 0.55 pF of it is the gate-drain
  overlap multiplied by the 2.2 gain from the gate to X. At a fixed CS transconductance the gate part
  is N G_CS over the device's own f_T, so it falls only with a faster device or a lower gain at X.
- The 0.22 pF that the extraction puts from the M_CS gate to VSS is not routing: it is the metal3
  bottom plate of C_C (9900 um2 of MIM; the kit's extraction rule gives metal3 12.4 aF/um2 to the
  substrate plus 41 aF/um of edge). It reaches the pin as 0.21 pF. A tighter drawing cannot remove
  it; a smaller C_C area can (a stacked MIM, below). The 25 fF from X to the gate reaches the pin as
  74 fF, through the X swing.
- M_AMP (0.29 pF) and M_CG (0.21 pF) come next; the pad and ESD fixture is 0.19 pF.
- The estimated wire loads of lna_core (40 fF at RF_IN, 40 fF at X, nothing on the M_CS gate)
  missed about 0.45 pF of what the extraction holds on RF_IN, G_CS and X, and the schematic runs of
  a drawn block carry no core wiring at all. With that wiring added back, the schematic of the drawn
  core reads NF 5.89 dB at ss_hot and at ff_hot, against 5.86 and 5.85 dB extracted (and 5.61 and
  5.65 dB on the bare schematic).
- Sensitivities on the drawn core's wiring estimate at ss_hot (ideal capacitors added by hand): 0.3 pF less at RF_IN lowers NF by 0.16 dB
  and 0.3 pF more raises it by 0.17 dB; 0.2 pF less at X lowers it by 0.08 dB.

## Estimate of the drawn core

`make wired BENCH=... CORNER=...` (benches/wired.py) runs one bench on the schematic and again on the
schematic with the drawn core's wiring: lna_core flattened, every capacitor of the current
extraction added on the same nets, and the drawn fingers' junctions where the layout has more than
the schematic (OUT_P twice the schematic's drain area and perimeter, D_CG 1.3 times, OUT_N twice;
found by summing ad, as, pd and ps of the extracted fingers per net). On the drawn core it
reproduces the extraction within 0.05 dB of NF (5.89 against 5.86 dB at ss_hot, 5.89 against
5.85 dB at ff_hot), 0.03 dB of imbalance, 0.1 degree of phase and 0.01 dB of S11. Before the
junctions were added the phase read 1.3 degrees low. It keeps the old routing, so for a resized
core it is the estimate of a layout that follows the device sizes with the same wiring.

## Second change: a faster M_CS, a lighter G_M and unequal loads

### What the budget asked for

At ss_hot and 864 MHz the contributors above 5 % of F - 1 were M_CS (32 %), M_B (18 %), M_CG
(15 %), R_LP (8 %), R_LN (6 %) and R_K (5 %); M_BLD (4.8 %) and the boost amplifier (M_AMP,
R_AMP, R_S: 6 % together) sat near the line. At ff_hot the same six, with R_K at 6.7 %. The
decisions below come from those shares and from runs of the estimate, not from one device's
formula:

- M_CS and the input: at a fixed G_CS the M_CS share goes as gamma |1 + Rs Y_in|^2 / (a N G), so it
  barely moves with G (raising G loads the source as much as it raises the signal), while its gate
  is half of the input capacitance. A faster M_CS at the same gm was the lever: at 1.5 times the
  reference current density (MREP narrower) and 12 % more current, the gate and the drain junction
  shrink by a quarter; that step alone lowered NF by 0.28 dB at ss_hot and 0.18 dB at ff_hot and
  improved S11 by 1 dB. The change keeps M_CS a little wider (550 um), which at tt carries 4.41 mA
  against 3.65 mA before. Higher densities lost the balance over process (below).
- The match conductance: with G_M under 1/Rs the source is loaded less, so every output-referred
  term (M_CS, M_B, the loads) falls, while the real part of the M_CG residue (Y_s + G_K - G_M) rises.
  G_M is lowered by a narrower M_CG (113.6 um, 8 % less current, with R_K 11 % longer so RF_IN
  keeps its level and G_K falls) and balanced by a longer R_LP (1.27 times R_LN). The OUT_P side has
  the headroom for it. S11 bounds how far G_M can fall.
- M_B and the bleeders: their share falls with their drain voltage, so R_LN and R_BLD take the
  largest drop that keeps M_B 0.1 V in saturation at the ss_hot_lowres crossing (6.14 um), and M_B
  and the bleeders are 12 % wider at one density so that X stays high enough for the M_CS margin at
  ff_hot. Narrower (a lower gm/Id) they lowered X and raised NF to 6.03 dB at ss_hot; with X held by
  an ideal 60 mV higher VCAS_N the NF moved by 0.02 dB only.
- M_AMP: at twice the reference density and the same current (100 um), its gate on RF_IN halves;
  R_AMP 10 % longer holds A.
- Re-centring the phase: the noise of M_CG cancels best when the CS path leads the CG path, and
  the NF moved by only 0.01 dB per degree of that lead. A lead in the amplifier (a capacitor across
  R_S) moved the phase but not the NF, and cost S11. CEQ therefore only holds the phase row: 9 x 9 um
  with the longer R_LP.

### Sizes

| Device | Before | After | Reason |
|---|---|---|---|
| MCS | 704 / 0.22 um, 80 fingers | 550 / 0.22 um, 80 fingers | 1.5 times the reference density, 4.41 against 3.65 mA at tt: a quarter less gate and drain capacitance for a little more gm |
| MREP | 70.4 / 0.22 um, 8 fingers | 47 / 0.22 um, 8 fingers | sets the M_CS density from the same IB_CS current |
| MCG | 126 / 0.25 um, 8 fingers | 113.6 / 0.25 um, 8 fingers | lower G_M, 8 % less current, less capacitance on RF_IN |
| RK | 5.73 x 5.79 um | 5.73 x 6.43 um | RF_IN keeps its level at the lower I_CG (RKR and MCGR unchanged) |
| MAMP | 200 / 0.25 um, 16 fingers | 100 / 0.25 um, 8 fingers | twice the reference density, same current: half its gate on RF_IN |
| MAMPR | 40 / 0.25 um, 4 fingers | 20 / 0.25 um, 2 fingers | replica at the MAMP density |
| RAMP1, RAMP2 | 5.73 x 0.85 um | 5.73 x 0.94 um | holds A with the lower gm of MAMP |
| MB, MBLD1, MBLD2 | 32 / 0.25 um, 2 fingers | 36 / 0.25 um, 2 fingers | X high enough for the M_CS margin at ff_hot; one density, one drain voltage |
| RLN, RBLD1, RBLD2 | 5.73 x 6.67 um | 5.73 x 6.14 um | the largest drop that keeps MB in saturation at ss_hot_lowres |
| RLP | 5.73 x 6.67 um | 5.73 x 7.78 um | balances the lower G_M, less OUT_P load noise |
| CEQ | 6.8 x 6.8 um | 8.95 x 8.95 um | holds the phase with the longer RLP (9.0 um in the estimate below) |

Unchanged: MCGR, RKR, MAC, MA, RS1 to RS4, RSR, the three couplings and their gate resistors, and
bias_gm. layout/lna_core.tcl draws these sizes in the same floorplan, with RLP and RLN as units
of one width and different lengths in their common-centroid group. The estimate below was made
before the redraw, on the bias_gm of the committed design. The figures of the redrawn core with the
matched reference are in the next section.

### Results

"Estimate" is the schematic with the drawn core's wiring and junctions (`make wired`, one run per
bench and corner, `CONFIG=signoff/crossings.toml` for the crossings); "schematic" is
`signoff sim signoff/balun_lna.toml BENCH --corner ... --samples 0 --schematic`, which carries no core
wiring. Power is the tran bench at tt. "Before" is the drawn core extracted, from the same benches
without `--schematic`.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|
| NF (dB), before, extracted | 4.86 | 5.86 | 4.35 | 3.98 | 5.85 |
| NF (dB), estimate | 4.51 | 5.44 | 4.02 | 3.65 | 5.46 |
| NF (dB), schematic | 4.31 | 5.17 | 3.82 | 3.50 | 5.23 |
| imbalance (dB), estimate | 0.23 | 0.23 | 0.26 | 0.07 | 0.14 |
| imbalance (dB), schematic | 0.29 | 0.38 | 0.58 | 0.22 | 0.25 |
| phase error (deg), estimate | 1.19 | 1.66 | 0.76 | 1.64 | 2.25 |
| phase error (deg), schematic | 3.51 | 3.75 | 4.74 | 2.15 | 1.71 |
| S11 (dB), before, extracted | -10.88 | -10.05 | -10.03 | -11.17 | -10.63 |
| S11 (dB), estimate | -11.65 | -10.33 | -10.36 | -12.45 | -11.47 |
| S11 (dB), schematic | -13.60 | -11.95 | -11.96 | -14.37 | -13.37 |
| gain (dB), estimate | 20.83 | 20.43 | 19.70 | 21.12 | 20.28 |
| gain_flat (dB), estimate | 0 | 0.40 | 1.13 | 0.29 | 0.93 |
| saturation margin (V), estimate | 0.159 | 0.145 | 0.121 | 0.163 | 0.126 |
| loop modulus margin, estimate | 0.972 | 0.971 | 0.973 | 0.973 | 0.976 |

| Crossing | NF estimate (before, extracted) | imbalance estimate (before) | phase estimate (before) | margin estimate (before) |
|---|---:|---:|---:|---:|
| ff_cold_highres | 3.74 (4.09) | 0.44 (0.50) | 0.67 (1.08) | 0.161 (0.180) |
| ss_hot_lowres | 5.14 (5.58) | 0.38 (0.34) | 2.87 (1.85) | 0.103 (0.103) |
| sf_hot | 5.76 (6.13) | 0.26 (0.33) | 0.62 (1.18) | 0.133 (0.148) |

Power at tt: 12.49 mW (11.23 mW before), 1.26 mW more. K stays above 96 and |delta| below 0.74
at every corner. The least margin is M_CG at ss_cold (0.121 V); at ss_hot_lowres it is the VCAS_P
leg of bias_gm (0.103 V, as before), with M_B at 0.105 V next. The schematic alone is centred off:
the design is centred for the drawn wiring, which delays the CG side more than the CS side.

The balance spread over corners is the cost of the denser M_CS: its gm drifts against gm_CG with the
inversion level, so the resistor corners move apart (ss_hot_lowres up, ff_cold_highres down), and
the crossing rows of imbalance stay where they were (0.44 dB at worst against 0.50 dB before).
At 1.67 times the reference density the spread over the five corners grew to 0.65 dB, and at
1.75 times ss_hot_lowres alone read 1.27 dB.

Under mismatch (30 samples at ss_hot on the schematic, `signoff sim signoff/balun_lna.toml ac
--corner ss_hot --samples 30 --schematic`)
the 29 samples other than sample 1 read 0.32 to 0.82 dB on a schematic whose nominal imbalance is
0.38 dB (the same run before the change: 0.16 to 0.66 dB for all 30). Sample 1, which draws about
28 % more reference current from the bias_gm of that design, reads 1.86 dB: the lower drain voltage
of M_B that buys its noise puts it into triode there. With the matched reference that sample's shift
falls to a few percent (doc/bias.md), and on the redrawn core the worst of 150 samples reads 0.80 dB
(next section).

### Budgets of the worst corner

ff_hot is the worst corner (5.46 dB), ss_hot next (5.44 dB). Tables from
`make wired BENCH=noise_budget CORNER=ff_hot` and `CORNER=ss_hot` (the schematic of the change with
the drawn core's wiring; the header that the bench prints names the schematic because the wired core
is flat but not numbered).

#### ff_hot, 400 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 1 | **0.851** | **39.6 %** |
| **M_B** | lna_core | 1 | **0.378** | **17.6 %** |
| **R_LP** | lna_core | 1 | **0.231** | **10.7 %** |
| **R_K** | lna_core | 1 | **0.174** | **8.1 %** |
| **R_LN** | lna_core | 1 | **0.157** | **7.3 %** |
| **M_CG** | lna_core | 1 | **0.117** | **5.5 %** |
| **M_BLD** | lna_core | 2 | **0.112** | **5.2 %** |
| mixp.ron | fixture | 1 | 0.043 | 2.0 % |
| R_AMP | lna_core | 2 | 0.025 | 1.2 % |
| mixn.ron | fixture | 1 | 0.024 | 1.1 % |
| M_AMP | lna_core | 1 | 0.018 | 0.9 % |
| M_A | lna_core | 1 | 0.006 | 0.3 % |
| mixp.on | fixture | 1 | 0.003 | 0.2 % |
| R_S | lna_core | 4 | 0.003 | 0.2 % |
| 59 smaller contributors | | 60 | 0.007 | 0.3 % |

F = 3.150, F - 1 = 2.150, NF = 4.98 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -1.0e-09 %.

#### ff_hot, 864 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 1 | **0.854** | **33.9 %** |
| **M_B** | lna_core | 1 | **0.431** | **17.1 %** |
| **M_CG** | lna_core | 1 | **0.308** | **12.3 %** |
| **R_LP** | lna_core | 1 | **0.252** | **10.0 %** |
| **R_K** | lna_core | 1 | **0.174** | **6.9 %** |
| **R_LN** | lna_core | 1 | **0.169** | **6.7 %** |
| M_BLD | lna_core | 2 | 0.113 | 4.5 % |
| R_AMP | lna_core | 2 | 0.053 | 2.1 % |
| mixp.ron | fixture | 1 | 0.047 | 1.9 % |
| M_AMP | lna_core | 1 | 0.040 | 1.6 % |
| M_A | lna_core | 1 | 0.030 | 1.2 % |
| mixn.ron | fixture | 1 | 0.026 | 1.0 % |
| R_S | lna_core | 4 | 0.006 | 0.2 % |
| mixp.on | fixture | 1 | 0.005 | 0.2 % |
| mixn.on | fixture | 1 | 0.003 | 0.1 % |
| 58 smaller contributors | | 59 | 0.005 | 0.2 % |

F = 3.516, F - 1 = 2.516, NF = 5.46 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by +4.1e-10 %.

#### ss_hot, 400 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 1 | **0.816** | **40.0 %** |
| **M_B** | lna_core | 1 | **0.340** | **16.7 %** |
| **R_LP** | lna_core | 1 | **0.200** | **9.8 %** |
| **M_CG** | lna_core | 1 | **0.164** | **8.0 %** |
| **R_K** | lna_core | 1 | **0.131** | **6.4 %** |
| **R_LN** | lna_core | 1 | **0.126** | **6.2 %** |
| **M_BLD** | lna_core | 2 | **0.108** | **5.3 %** |
| R_AMP | lna_core | 2 | 0.040 | 2.0 % |
| mixp.ron | fixture | 1 | 0.039 | 1.9 % |
| M_AMP | lna_core | 1 | 0.031 | 1.5 % |
| mixn.ron | fixture | 1 | 0.020 | 1.0 % |
| M_A | lna_core | 1 | 0.009 | 0.4 % |
| R_S | lna_core | 4 | 0.006 | 0.3 % |
| mixp.on | fixture | 1 | 0.003 | 0.2 % |
| 59 smaller contributors | | 60 | 0.006 | 0.3 % |

F = 3.040, F - 1 = 2.040, NF = 4.83 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -7.2e-09 %.

#### ss_hot, 864 MHz

| Contributor | Block | Devices | Share of F | Share of F - 1 |
|---|---|---:|---:|---:|
| source | source | 1 | 1.000 | |
| **M_CS** | lna_core | 1 | **0.801** | **32.1 %** |
| **M_CG** | lna_core | 1 | **0.409** | **16.4 %** |
| **M_B** | lna_core | 1 | **0.396** | **15.9 %** |
| **R_LP** | lna_core | 1 | **0.228** | **9.1 %** |
| **R_LN** | lna_core | 1 | **0.135** | **5.4 %** |
| **R_K** | lna_core | 1 | **0.131** | **5.3 %** |
| M_BLD | lna_core | 2 | 0.106 | 4.2 % |
| R_AMP | lna_core | 2 | 0.083 | 3.3 % |
| M_AMP | lna_core | 1 | 0.065 | 2.6 % |
| M_A | lna_core | 1 | 0.047 | 1.9 % |
| mixp.ron | fixture | 1 | 0.044 | 1.8 % |
| mixn.ron | fixture | 1 | 0.022 | 0.9 % |
| R_S | lna_core | 4 | 0.011 | 0.4 % |
| mixp.on | fixture | 1 | 0.006 | 0.3 % |
| mixn.on | fixture | 1 | 0.003 | 0.1 % |
| 58 smaller contributors | | 59 | 0.006 | 0.2 % |

F = 3.495, F - 1 = 2.495, NF = 5.43 dB. Contributors above 5 % of F - 1 are in bold. The counted entries differ from the total output noise by -3.3e-10 %.

Against the drawn core at ss_hot and 864 MHz: M_CS 0.92 to 0.80, M_B 0.52 to 0.40, M_BLD 0.14 to
0.11, R_LN 0.18 to 0.14, R_K 0.14 to 0.13, R_LP 0.23 to 0.23, and M_CG 0.43 to 0.41 with the boost
amplifier 0.17 to 0.16 (the lower G_M raised the real part of the residue as the smaller input
capacitance lowered its imaginary part). F - 1 fell from 2.85 to 2.50.

### What is left for the layout

Two layout measures, estimated on the change (the wired netlist of `make wired` with negative
capacitors added by hand on the nets named, noise and sp benches at ss_hot and ff_hot, outside CI):

- C_C's bottom plate halved, for instance as a stacked MIM (cap_mim_m3_2 over cap_mim_m3_1 on half
  the area, with the shared metal4 plate on RF_IN): NF 5.37 dB at ss_hot and 5.40 dB at ff_hot,
  S11 -10.68 dB at worst.
- 20 fF less from X to the M_CS gate and 30 fF less from X to VSS (a shorter X route across the
  smaller M_CS array): NF 5.38 and 5.42 dB.

The 5.2 dB aim is not reached: the estimate stays 0.24 to 0.26 dB above it at the hot corners.

## Drawn, with the matched reference

The matched reference of doc/bias.md moves about 3 % of the core current from ss_hot to ff_hot
against tt, which cost 0.1 dB of NF at ss_hot (5.53 dB on the redrawn core). The four R_REF units
were shortened from 16.7 to 16.5 um, which raises every branch current by about 2.5 % and takes
0.19 mW, and CEQ went from 9.0 to 8.95 um to keep the phase at the ss_hot_lowres crossing and the
imbalance at ss_cold inside the project budgets. Figures from `signoff run
signoff/balun_lna.toml` on the extracted core with the bias_gm schematic:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|
| NF (dB) | 4.39 | 5.48 | 3.92 | 3.48 | 5.19 |
| S11 (dB) | -11.90 | -10.21 | -10.61 | -12.60 | -11.78 |
| gain (dB) | 21.11 | 20.25 | 19.94 | 21.80 | 20.77 |
| imbalance without mismatch (dB) | 0.19 | 0.28 | 0.29 | 0.11 | 0.30 |
| phase error without mismatch (deg) | 1.19 | 1.58 | 0.77 | 1.61 | 2.66 |
| imbalance, worst of 30 samples (dB) | 0.43 | 0.43 | 0.80 | 0.45 | 0.66 |
| phase error, worst of 30 samples (deg) | 1.63 | 2.16 | 1.33 | 1.99 | 3.31 |
| saturation margin (V) | 0.166 | 0.140 | 0.124 | 0.178 | 0.134 |
| saturation margin, least of 30 samples (V) | 0.145 | 0.112 | 0.099 | 0.157 | 0.111 |

NF is met at every corner, by 0.02 dB at ss_hot. Power at tt is 13.19 mW. At ss_hot and 864 MHz
(`make noise-budget CORNER=ss_hot`) the contributors above 5 % of F - 1 are M_CS 0.79, M_B 0.42,
M_CG 0.41, R_LP 0.23, R_LN 0.14 and R_K 0.13, F - 1 = 2.53. At ff_hot and 864 MHz they are M_CS
0.82, M_B 0.36, M_CG 0.28, R_LP 0.24, R_K 0.17 and R_LN 0.15, F - 1 = 2.30.

The imbalance and phase budgets without mismatch are held by less than 0.02 dB and 0.2 degree at
ff_hot and at the ss_hot_lowres crossing (2.84 degrees, doc/crossings.md). The imbalance without
mismatch has a slope of 0.15 to 0.4 dB across the band, largest at ss_cold and ff_hot, and its
cause was not traced in this change. The 5.2 dB aim of the
project stays open with the two layout measures above as the next step.

## Drawn bias

With bias_gm drawn, R_REF in the loads' units and RRCP in 1.41 um segments, the currents were
centred once more on the extraction of both blocks (doc/bias.md, doc/failures.md). R_REF units of
4.93 um give 2.4 % more current than the 5.05 um units that matched the former R_REF at tt, and
0.08 mW more at tt (13.27 mW). Figures from `signoff run signoff/balun_lna.toml` at commit 0d990e6,
extracted core and bias:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|
| NF (dB) | 4.38 | 5.46 | 3.95 | 3.48 | 5.11 |
| S11 (dB) | -11.89 | -10.23 | -10.50 | -12.60 | -11.78 |
| gain (dB) | 21.12 | 20.28 | 19.83 | 21.82 | 20.86 |
| imbalance without mismatch (dB) | 0.21 | 0.28 | 0.27 | 0.09 | 0.28 |
| phase error without mismatch (deg) | 1.19 | 1.60 | 0.78 | 1.62 | 2.82 |
| imbalance, worst of 30 samples (dB) | 0.53 | 0.45 | 0.65 | 0.38 | 0.52 |
| phase error, worst of 30 samples (deg) | 1.55 | 2.39 | 1.26 | 1.93 | 3.60 |
| saturation margin (V) | 0.154 | 0.131 | 0.117 | 0.176 | 0.133 |
| saturation margin, least of 30 samples (V) | 0.130 | 0.107 | 0.094 | 0.155 | 0.109 |

NF is met at every corner, by 0.04 dB at ss_hot. At ss_hot and 864 MHz (`make noise-budget
CORNER=ss_hot` on commit 6db30ad, extracted core and bias) the contributors above 5 % of F - 1 are
M_CS 0.79, M_B 0.41, M_CG 0.41, R_LP 0.23, R_LN 0.14 and R_K 0.13, F - 1 = 2.52, the same parts as
before. The devices of bias_gm are among the smaller contributors, which together make 0.2 % of
F - 1. The 5.2 dB aim stays open.


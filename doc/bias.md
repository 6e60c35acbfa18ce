# Bias and boost scheme

The first core biased M_CG, M_CS and the boost amplifier from replicas in bias_gm, built on a
constant-gm reference of long (L = 4 um) devices. Over the five corners G_M ran from 7.7 to 23.1 mS
while G_CS ran from 13.2 to 19.5 mS, because the amplifier replica sat in weak inversion at a much
lower drain voltage than M_AMP, and because M_CG ran in velocity saturation at gm/Id near 4 while
M_CS ran near 16. This note is the scheme that replaced it.

## Principle

Every transconductance that enters the balance comes from a device at the same current density,
the same L (0.25 um) and the same type (nfet_01v8_lvt) as the reference transistor, with one
exception. The constant-gm reference then sets gm = c / R_REF for all of them with the same c, and
the gains, which go as gm R_L or gm R_AMP, track because R_REF, R_L and R_AMP are all res_high_po.
The exception is M_CS with its replica MREP, at L = 0.22 um and the same W/L. The shorter device has
23% less gate area, which the input node needs for S11 and for the noise cancellation at the top
of the band (doc/noise.md). Its gm drifts a little against that of M_CG over process and
temperature, which widens the spread of the imbalance without mismatch (below). At L = 0.20 um the
drift took the imbalance at the ff_cold_highres crossing to 0.88 dB, so 0.22 um is the compromise.

- The reference pair MN1 and MN2 (K = 4) is lvt at L = 1 um, 32 and 128 um wide in 2 um fingers,
  with I_REF = 50 uA at tt over four parallel 5.9 kohm units of R_REF. The long channel is for
  matching (below). It no longer shares the L of the core devices, which moves the tracking over
  the corners by a few percent.
- M_CS, M_CG and M_AMP each have a replica inside the core at the same density, fed by PMOS legs of
  the trim mirror: MREP (M_CS / 10, split on both sides of M_CS), MCGR (M_CG / 6.5, over 6.5 R_K so
  its source sits at the RF_IN level) and MAMPR (M_AMP / 5, over 5 R_S).
- The boost amplifier is a resistor-degenerated common source (25 ohm, gm R_S near 0.5) with a
  cascode MAC whose gate is on VCAS_N. The cascode holds the drain of M_AMP near 0.5 V, far closer to
  its diode replica than the 1.7 V it would see without, and keeps the large M_AMP drain off the AMP
  node. With a 60 ohm load, A = gm R_AMP / (1 + gm R_S) is 0.59 at tt.

Balance with equal densities needs (gm/Id)_CS / (gm/Id)_CG = (1 + A + gmb/gm) / a, which equal
densities cannot give while both outputs carry the same DC current. We therefore let the outputs
carry different currents. The CG branch carries a I_L / (1 + A + gmb/gm) and the CS branch carries
I_L = I_CS / N. The loads stay equal units of res_high_po, so the AC balance holds, and OUT_P sits
about 0.26 V above OUT_N. The bleed ratio is N = 3 with 450 ohm loads. N = 4 left G_CS near 14 mS,
too far from the 21 mS that noise cancellation wants (doc/failures.md).

The boost gain is kept low on purpose. A larger A lowers the M_CG current but delays G_M by the
amplifier pole, and CEQ on OUT_N must then delay the CS path by the same time, which also lowers
OUT_N at the top of the band. At A = 1.05 that slope took 0.4 dB of the imbalance budget. At
A = 0.6 the imbalance is flat across the band. CEQ is 0.09 pF, more than the 0.07 pF of an M_CS at
0.25 um, because the shorter M_CS makes the CS path faster.

## Operating point at tt

From the ac bench of `signoff run signoff/balun_lna.toml` on the extracted core (bias_gm schematic),
tt, 1.8 V, 27 C:

| Quantity | Value |
|---|---|
| Supply current | 6.24 mA (11.2 mW in the operating point and in the tran bench after start-up) |
| M_CS, split to MB and two bleed units | 3.7 mA |
| M_CG, MA, RLP | 0.67 mA |
| Boost amplifier | 1.03 mA |
| Reference, replicas, cascode bias legs | 0.86 mA |
| RF_IN, D_CG, X | 0.27, 0.53, 0.28 V |
| OUT_P, OUT_N | 1.50, 1.25 V |
| VCAS_P, VCAS_N | 1.19, 1.14 V |

## Headroom at 1.62 V and 125 C

Constant-gm currents rise at the hot corners, so drops do too. The CG stack is the tight one. R_K is
400 ohm, so RF_IN sits near 0.27 V at tt. D_CG is set by the VCAS_P replica (MRCP at MA density over
a 24.3 um res_high_po), about 0.26 V above RF_IN. MA is 100 um wide so that its gate-source voltage at
125 C leaves the VCAS_P source leg at least 0.1 V. The trim mirror legs are 40 um wide at L = 1 um for
the same reason. The CS side holds X near 0.28 V through the VCAS_N replica at MB density. The
margins bench holds every core transistor and every bias_gm leg that sources a bias line to 0.1 V
above saturation. The least is 0.117 V at ss_cold on the locked corners, and 0.103 V at the VCAS_P
leg at the crossing of slow transistors with low resistors at 1.62 V and 125 C.

## Spread over the corners

The terms bench (schematic, short-circuit output currents at 100 MHz, `signoff sim
signoff/balun_lna.toml terms --schematic` at each corner) reads G_M 17.7 mS, G_CS 18.7 mS and G_K
2.5 mS at tt, and G_CS / G_M from 1.02 (ff_cold) to 1.13 (ss_hot) over the five corners, against
0.84 to 1.75 with the first bias. The gain on the extracted core stays within 19.96 to 21.25 dB,
and the imbalance without mismatch within -0.27 dB (ss_hot) and +0.25 dB (ss_cold, 864 MHz) over
the five corners (ac bench, signoff run). The remaining spread is a temperature dependence of gm_CG
against gm_CS, because M_CG runs with its source 0.27 V above the substrate, and the drift of M_CS
at 0.22 um against the 0.25 um devices. Putting M_CG in its own p-well removed gmb but not the
spread.

## Second change of the core: densities and loads

The change described in the noise note (Second change: a faster M_CS, a lighter G_M and unequal
loads) moves three parts of this scheme; it is on the schematic, and the layout has not followed it
yet.

- M_CS and MREP run at 1.5 times the reference current density: MREP is 47 um for the same IB_CS
  current (M_CS / 11.7), and M_CS is 550 um, so it carries 4.41 mA at tt (3.65 mA before) with a
  quarter less gate and drain capacitance. M_AMP and MAMPR run at twice the reference density (100 and 20 um, the
  same current), with R_AMP 10 % longer to hold A. M_CG keeps the reference density, so gm_CS now
  drifts against gm_CG with the inversion level as well as with L; the imbalance without mismatch
  stays within 0.26 dB over the five locked corners on the estimate of the drawn core, and the
  resistor crossings move apart (0.44 dB at ff_cold_highres, 0.38 dB at ss_hot_lowres).
- M_CG is 113.6 um (M_CG / 5.7 for MCGR, RKR unchanged) and R_K is 6.43 um long, so I_CG is 8 %
  lower at the same RF_IN level and G_M sits further under 1/Rs.
- The loads are no longer equal units: R_LP is 7.78 um and R_LN and the bleed resistors 6.14 um
  (1.27 to 1). R_LP balances the lower G_M; R_LN is the longest that keeps M_B 0.1 V in saturation
  at ss_hot_lowres, where the constant-gm drops are largest. Their ratio is a length ratio of one
  res_high_po width, so it holds over the resistor corners.
- M_B and the bleeders are 36 um (one density, one drain voltage), which holds X for the M_CS margin
  at ff_hot (0.126 V).

The least nominal saturation margin over the five locked corners is 0.121 V (M_CG at ss_cold) on the
estimate of the drawn core. Under mismatch the present reference is not enough: sample 1 at ss_hot,
which draws about 28 % more reference current, takes M_B into triode. The change relies on the
matched reference of the bias work for that.

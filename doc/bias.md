# Bias and boost scheme

The first core biased M_CG, M_CS and the boost amplifier from replicas in bias_gm, built on a
constant-gm reference of long (L = 4 um) devices. Over the five corners G_M ran from 7.7 to 23.1 mS
while G_CS ran from 13.2 to 19.5 mS, because the amplifier replica sat in weak inversion at a much
lower drain voltage than M_AMP, and because M_CG ran in velocity saturation at gm/Id near 4 while
M_CS ran near 16. This note is the scheme that replaced it.

## Principle

Every transconductance that enters the balance comes from a device at the same current density,
the same L (0.25 um) and the same type (nfet_01v8_lvt) as the reference transistor. The constant-gm
reference then sets gm = c / R_REF for all of them with the same c, and the gains, which go as
gm R_L or gm R_AMP, track because R_REF, R_L and R_AMP are all res_high_po.

- The reference pair MN1 and MN2 (K = 4) is lvt at L = 0.25 um, at the M_CS current density
  (6.25 uA/um at tt, I_REF = 12.5 uA).
- M_CS, M_CG and M_AMP each have a replica inside the core at the same density, fed by a PMOS leg of
  the trim mirror: M_REP (M_CS / 20), M_CGR (M_CG / 12, over 12 R_K so its source sits at the RF_IN
  level) and M_AMPR (M_AMP / 10, over 10 R_S).
- The boost amplifier is a resistor-degenerated common source (gm R_S near 0.5) with a cascode MAC
  whose gate is on VCAS_N. The cascode holds the drain of M_AMP at 0.50 V at tt, against 0.68 V on
  its diode replica (far closer than the 1.5 V without it), and keeps the large M_AMP drain off the
  AMP node. A = gm R_AMP / (1 + gm R_S) is about 1.2.

Balance with equal densities needs (gm/Id)_CS / (gm/Id)_CG = (1 + A + gmb/gm) / a, which equal
densities cannot give while both outputs carry the same DC current. We therefore let the outputs
carry different currents. The CG branch carries a I_L / (1 + A + gmb/gm), about 0.45 mA, and the
CS branch I_L = I_CS / N, about 1.2 mA. The loads stay equal units of res_high_po, so the AC
balance holds, and OUT_P sits about 0.2 V above OUT_N. N stays 4.

## Currents at tt

| Branch | Current |
|---|---|
| M_CS, split to MB and three bleed units | 4.7 mA |
| M_CG, MA, RLP | 0.45 mA |
| Boost amplifier | 1.25 mA |
| Replicas, reference, cascode bias legs | 0.35 mA |
| Total | 6.75 mA, 12.2 mW at 1.8 V |

The tran bench reads 5.49 mA (9.88 mW) at tt and a separate deck reads 6.88 mA. The difference is
not explained yet and stands in the pending list.

## Headroom at 1.62 V and 125 C

Constant-gm currents rise at the hot corners, so drops do too. The CG stack was the tight one.
R_K is 900 ohm, so RF_IN sits at 0.40 V at tt and 0.47 V at ss_hot. D_CG is set by the VCAS_P
replica (MRCP at MA density over a 26 kohm res_high_po), 0.25 to 0.29 V above RF_IN. MA is 100 um
wide so that its gate-source voltage at 125 C leaves the VCAS_P source leg at least 0.1 V. The CS
side holds X near 0.35 V through the VCAS_N replica at MB density.

## Expected spread

From sizing runs with the drawn bias at the five locked corners, G_CS / G_M stays within 0.96 to
1.10, against 0.84 to 1.75 before. The largest remaining term is a temperature dependence of gm_CG
against gm_CS, because M_CG runs with its source 0.4 V above the substrate. Putting M_CG in its own
p-well removed gmb but not the spread. The phase lag of the boost amplifier (about 16 degrees of A
at 864 MHz) is matched on the other path by CEQ (0.13 pF) on OUT_N.

# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from hand-run
ngspice decks at the typical corner (tt, 1.8 V, 27 C) unless an entry says otherwise.

## Flicker noise dominated the first core

The first core used nfet_01v8 at L = 0.15 um for M_CS and the boost amplifier, with a 250 ohm sink.
NF read 5.7 dB at 800 MHz and 8.1 dB at 40 MHz. The noise summary showed 1/f noise of M_CS (0.68 of
F - 1 at 100 MHz) and of the amplifier (0.53) on top of their channel noise. The kit's nfet_01v8 at
L = 0.15 um has a flicker corner of several hundred MHz at these currents.

Fix: every core transistor is nfet_01v8_lvt, whose model has far less flicker noise, and M_CS uses
L = 0.25 um. The NF figures therefore rest on the kit's lvt flicker model.

## Uncancelled amplifier noise

With G_M and G_CS near 15 mS and a 3.6 mS amplifier, the amplifier's channel noise was 0.85 of F - 1
at 800 MHz, because the CS path was 2 dB short of balance and cancellation needs G_CS = 1/Rs + G_K.

Fix: the amplifier is 60 um wide at 0.65 mA (10.5 mS, gain 2.4 into 300 ohm), and M_CS and M_CG were
resized for balance. NF fell to 4.9 dB at the band edges.

## Transistor sink noisier than the resistor

A long-channel nfet sink (72/1 um, 1.1 mA) gave the smallest G_K, but its own channel noise was 0.5 of
F - 1, against 0.13 for a 400 ohm resistor at about the same drop. NF was 0.4 dB worse. The sink is a
resistor (330 ohm). See the design review table, row 13.

## Source resistor at the wrong temperature

The noise decks first held the source resistor at 290 K with temp=16.85. ngspice 45 reads a resistor's
instance temp as an offset from TNOM in its noise, so the source sat at 317 K and NF read 0.4 dB high on
a resistor-only circuit of known F.

Fix: temp=-10.15, which is 290 K while TNOM is 27 C, at every corner. A test of known F pins it.

## Loop gain sign

The first double-injection deck read T = 11.6 on a test loop whose gain is 2, because the current of
the injection was taken into the driver instead of out of it. Fix: ti_y is the current that leaves the
driver side through the probe.

## Amplifier load of one milliohm

A 300 ohm load drawn 1 um wide needs a negative body length, because the head alone is 299 ohm. ngspice
set the body to 1 mohm with a warning, and the amplifier gain was set by the head only. Fix: the load is
2.85 um wide and 1.38 um long.

## CG path 1.85 dB above the CS path

With the drawn bias in place of ideal bias lines, OUT_P sat 1.85 dB above OUT_N at tt (ac bench,
signoff sim at tt). The replica sets I_CG through R_K, so G_M = gm (1 + A) + gmb came out larger than in
the sizing runs, where the amplifier ran 0.65 mA from an ideal gate source. Fix: M_CG from 14 to 11 um
and its replica in bias_gm from 1.4 to 1.1 um, which left 0.08 dB at tt.

## Corners with the first bias

The first signoff run over the five corners missed gain flatness, S11, NF, imbalance and saturation at
ss_hot and ff_hot. G_M ran from 7.7 to 23.1 mS and G_CS from 13.2 to 19.5 mS. The VG_AMP replica ran
in weak inversion at a much lower drain voltage than M_AMP, so the amplifier current moved from 0.37
to 1.64 mA, and M_CG at gm/Id near 4 sat in velocity saturation while M_CS sat near 16.

Fix: the bias of doc/bias.md. Every device whose gm enters the balance runs at the M_CS current density
and L, with its replica in the core. Sizing runs with ideal mirrors showed why: gm_CS / gm_CG over the
five corners spread by 22% with M_CG at L = 0.15 um and gm/Id 4, and by 3% with M_CG at L = 0.25 um at
the M_CS density.

## Boost amplifier gain against its replica

With M_AMP at the reference density but a plain resistor load, A still moved from 1.91 (ff_hot) to 2.34
(ff_cold). M_AMP drained at about 1.5 V while its diode replica sat at 0.45 V, and the DIBL of the
0.25 um device differs with temperature. Fix: a cascode MAC on VCAS_N holds the M_AMP drain near 0.8 V,
and 25 ohm of degeneration halves what is left. A then stayed within 1.14 to 1.22.

## Degenerated amplifier too slow

The first degenerated amplifier used a 420 ohm load. Its pole fell near 1.3 GHz, because the gate of the
wider M_CG and the drain of M_AMP loaded AMP, and the phase error rose to 17 to 20 degrees at 864 MHz.
Fix: M_AMP at 1.25 mA with a 112 ohm load, the cascode taking the M_AMP drain off AMP, and CEQ
(0.13 pF) on OUT_N to delay the CS path by what is left. Phase error is now below 0.9 degrees.

## Resistor widths the generator cannot draw

Small resistors were first sized with any width (32.8, 7.32 and 3.28 um). The kit's Magic generator
draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and its body comes out 0.16 um short of L.
Fix: R_S is four 5.73 x 0.51 um units in parallel, R_AMP 5.73 x 0.71 um and R_SR 2.85 x 0.96 um.

## Noise and match with the tracking bias (open)

With balance held, G_CS sits near 16 mS, while cancellation of M_CG and the amplifier wants
1/Rs + G_K = 21 mS. NF is 5.19 dB at tt and 6.39 dB at ss_hot, and S11 is -7.9 dB at ss_cold, because G_M + G_K
is near 16.5 mS at tt, so the input sits near 60 ohm before the pin capacitance is counted. A sizing run
with N = 3 and 250 ohm loads raised G_M and G_CS to about 19 mS and brought NF to 4.51 dB at tt and
5.65 dB at ss_hot, still over the limit, and G_CS / G_M at ss_hot rose to 1.35. It was not taken. The rows stand in signoff/pending.

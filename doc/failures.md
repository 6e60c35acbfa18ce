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
and L, with its replica in the core. Sizing runs with ideal mirrors (plain ngspice decks, without the
kit's settings, see below) showed why: gm_CS / gm_CG over the
five corners spread by 22% with M_CG at L = 0.15 um and gm/Id 4, and by 3% with M_CG at L = 0.25 um at
the M_CS density.

## Boost amplifier gain against its replica

In sizing runs without the kit's settings, with M_AMP at the reference density but a plain resistor
load, A still moved from 1.91 (ff_hot) to 2.34 (ff_cold). M_AMP drained at about 1.5 V while its diode
replica sat at 0.45 V, and the DIBL of the 0.25 um device differs with temperature. Fix: a cascode MAC
on VCAS_N holds the M_AMP drain near 0.5 V, and 25 ohm of degeneration halves what is left. In the same
sizing runs A then stayed within 1.14 to 1.22.

## Degenerated amplifier too slow

In the same sizing runs the first degenerated amplifier used a 420 ohm load. Its pole fell near
1.3 GHz, because the gate of the wider M_CG and the drain of M_AMP loaded AMP, and the phase error rose
to 17 to 20 degrees at 864 MHz. Fix: M_AMP at 1.25 mA with a far lower load (112 ohm then, 60 ohm
now), the cascode taking the M_AMP drain off AMP, and CEQ on OUT_N to delay the CS path by what is
left. The phase error on the extracted core is now 2.46 degrees at worst (see below).

## Resistor widths the generator cannot draw

Small resistors were first sized with any width (32.8, 7.32 and 3.28 um). The kit's Magic generator
draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and its body comes out 0.16 um short of L.
Fix: R_S is four 5.73 x 0.51 um units in parallel, R_AMP two 5.73 x 0.85 um units and R_SR
5.73 x 0.96 um.

## Sizing runs without the kit's ngspice settings

The first sizing runs of the tracking bias used plain ngspice decks without the kit's .spiceinit
(ngbehavior=hsa). There the nfet_01v8_lvt draws about 6% more current at the same bias (25.9 against
24.4 uA in a single-device check), so the whole LNA drew 6.7 mA at tt where signoff read 5.7 mA, and
G_M, G_CS, S11 and NF were all optimistic. A reviewer's deck met the same gap (6.88 against 5.68 mA).
Fix: every sizing deck now runs with the kit's settings, and the figures agreed with signoff to
0.01 dB afterwards.

## Match and noise at N = 4

With balance held at N = 4, G_CS sat near 14 mS at tt, while cancellation of M_CG and the amplifier
wants 1/Rs + G_K, near 21 mS. The schematic read NF 5.19 dB at tt and 6.39 dB at
ss_hot, and S11 -7.9 dB at ss_cold. Fix: N = 3 at the same M_CS current raises G_CS by a third, M_CG
grows to 100 um so G_M follows, R_K falls to 600 ohm to hold RF_IN near 0.36 V, and the loads grow to
450 ohm. S11 is now -9.3 dB or better at every corner on the extracted core, and NF 5.54 dB at ss_hot on the schematic.

## Rejected remedies for the top-of-band noise

Each was a sizing run at the five corners with the kit's settings, and none was taken:

- every density-coupled device 40% wider at the same currents: NF 5.89 dB at ss_hot, S11 -9.4 dB;
- L = 0.18 or 0.20 um for the reference, M_CS, M_CG and M_AMP: NF 5.21 to 5.26 dB at ss_hot, but the
  imbalance without mismatch reached 1.3 to 1.8 dB at ff_cold, because the tracking of gm_CG against
  gm_CS is lost at the shorter lengths;
- a 25 ohm resistor in series with each cascode source: NF 6.0 dB, G_CS 10% lower;
- a resistor in series with CEQ, meant to copy the pole-zero of the boosted G_M: the imbalance at
  the top of the band rose to 1.2 to 1.9 dB;
- 2.5 pF across the amplifier degeneration: NF unchanged within 0.03 dB;
- N = 2 with 300 ohm loads: NF 5.77 to 5.93 dB at the hot corners.

## Phase after extraction

CEQ was 0.1 pF from the schematic runs. On the extracted core the phase error was 4.8 to 6.1 degrees
without mismatch, and OUT_P lagged, because the CG side carries more wiring (D_CG and OUT_P).
A 0.17 pF CEQ brought the phase to 1.5 degrees but lifted the imbalance at the top of the band to
0.57 dB, and at 0.13 pF one mismatch sample of 150 still read 1.05 dB at ss_cold.

## Boost gain and the balance slope

With A near 1.05 the CEQ that matched the phase also lowered OUT_N by about 0.4 dB at the top of the
band, and that slope took most of the imbalance margin. Fix: R_AMP from 107 to 60 ohm, so A is 0.59,
with M_CG from 100 to 130 um and R_K from 600 to 400 ohm to keep G_M and the RF_IN level. CEQ fell to
0.07 pF and the imbalance is now flat across the band. Both balance rows are met under mismatch on
the extracted core. The lower sink raised NF by about 0.1 dB.

## Noise at the hot corners

NF on the first drawn core was 6.01 dB at ss_hot and 5.95 dB at ff_hot at the top of the band. The
per-device budget of that core (`make noise-budget`, doc/noise.md) showed what an earlier note here
had missed: M_B and the two bleeders carried 0.70 of F at ss_hot, a quarter of F - 1, because the
source of M_B sees the bleeders' 1/gm and its channel noise reaches OUT_N with a factor near
(N - 1)/N. M_CS was 0.93 of F, not 0.88 of F - 1. The entries below are the attempts on this, each a
sizing run on the schematic netlists with the kit's settings and signoff's corner headers (NF on a
10-point-per-decade grid, shares at 864 MHz), unless the entry says extracted.

- A res_high_po from VDD into X, to carry part of the M_CS current so that M_B and the bleeders run
  at lower gm. Its conductance took signal from X and the split moved, so the imbalance without
  mismatch reached 1.35 to 2.0 dB, and the M_B share at ss_hot fell only from 0.49 to 0.45, because
  the capacitance at X still lets M_B's noise through at 864 MHz. Not taken.
- M_B and the bleeders at half width on an ideal gate level 0.15 V above VCAS_N. M_B and the
  bleeders fell by 0.2 at ss_hot, but the M_CG and amplifier residue rose by as much (0.57 to 0.80),
  because X now has twice the gain, so the Miller part of the M_CS gate grows and the X pole falls.
  NF was unchanged (5.59 against 5.63 dB).
- Bleeders at a lower density than M_B, on a gate of their own, to move DC current out of R_LN
  without moving the signal split. The split then follows the DC level of each device, so the
  imbalance read -1.7 dB at tt and +0.2 dB at ss_cold. The split holds over the corners only with
  M_B and the bleeders at one density and one drain voltage.
- A bleed resistor at 2/3 of R_L, to give the bleeders more drain voltage. DIBL moved 4% more current
  into the bleeders than into M_B, and the imbalance reached 1.36 dB at ss_hot. R_BLD stays equal to
  R_L.
- N = 4 and N = 3.5 at the new currents. The M_CS share fell (0.92 to 0.74 at ss_hot with N = 4),
  but M_B rose with (N - 1)/N and the larger M_CS gate added input capacitance, so NF moved by less
  than 0.05 dB at the hot corners for 0.8 to 1.3 mA more.
- Longer cascodes and bleeders. The kit's lvt model gives a noise factor that rises with L (1.6 at
  0.25 um, 1.9 at 0.5 um, 2.1 to 2.4 at 1 um, single device at 1.3 mA), so L was not a lever.

- Every balance branch current 20% higher at the same densities, M_CS at L = 0.20 um, and M_B and
  the bleeders at 0.8 of the width that the current would give. This was drawn and extracted: NF
  5.38 dB at ss_hot and 5.54 dB at ff_hot. It failed the imbalance row under mismatch at both hot
  corners (2.2 dB for sample 1, against 1 dB). That sample draws 28% more reference current, and
  the larger drop in the unchanged loads put M_B and the bleeders 0.14 V into triode, where the
  split no longer holds. Much of the noise gain had come from running M_B near triode. With M_B and
  the bleeders at the full width the extracted NF was 5.51 and 5.65 dB and the mismatch sample still
  failed. Loads 17% shorter as well brought the mismatch row back (0.81 dB on the schematic) but NF
  to 5.51 and 5.66 dB on the schematic, so the extra 1.2 mA bought almost nothing. Not taken.

- M_CS and MREP at L = 0.20 um (640 and 64 um) at the committed currents, with M_CG at 126 um and
  CEQ at 0.1 pF to hold the phase of the faster CS path. Extracted NF 5.80 dB at ss_hot and 5.83 dB
  at ff_hot, S11 -10.67 dB at worst. The gm of M_CS at 0.20 um drifts against that of M_CG at
  0.25 um with process and temperature, so the imbalance without mismatch spread from -0.18 to
  +0.49 dB over the corners, and at the ff_cold_highres crossing it read 0.88 dB and 1.29 dB under
  mismatch (30 samples, outside CI), against the 1 dB row. Not taken.
- A constant-gm reference four times larger (MN1, MN2 and the PMOS pair four times wider, R_REF a
  quarter), to cut the 28% reference-current shift of mismatch sample 1 that drives M_B out of
  saturation at the low-resistor hot crossing. R_REF then had to be either very short (3.2 um at 1 um
  wide, where its heads weigh) or wide (11.8 um at 2.85 um), and at 2.85 um the supply current at
  the resistor corners moved 4 to 8% against the loads, which the gain spread would pay for. MN1
  also had to be split into fingers as wide as those of MN2, or the current fell by a fifth. Tried
  at the locked corners only and not taken.

What was taken: M_CS and MREP at L = 0.22 um (704 and 70.4 um), M_CG at 126 um and CEQ at
6.8 x 6.8 um (0.09 pF), at the committed currents. On the extracted core NF is 5.86 dB at ss_hot
and 5.85 dB at ff_hot, S11 -10.03 dB at worst, the imbalance without mismatch 0.28 dB at worst and
the mismatch rows 0.56 dB and 3.45 degrees at worst (signoff run of balun_lna). At ss_hot the budget
at 864 MHz is M_CS 0.92, M_B 0.52, M_CG 0.43, R_LP 0.23, R_LN 0.18, R_K 0.14, bleeders 0.14,
F - 1 = 2.85 (doc/noise.md). The NF row stays in signoff/pending with that table.

The extraction adds 0.22 pF of wiring from the M_CS gate to VSS, 0.13 pF at X and 25 fF from X to
the gate. With those three removed from the extracted netlist by hand (noise bench deck of the
signoff run, rerun outside signoff), NF reads 5.63 dB at ss_hot and 5.65 dB at ff_hot. A tighter
drawing of the gate and X routes is worth up to 0.2 dB, but it cannot bring the row to 5.5 dB.

## Power read before the bias settled

The tran bench averaged the supply from 5 to 7 us after a 1 us ramp and started its tone at 7.2 us.
The M_CS gate, biased through a long resistor behind 20 pF of coupling, was still low then, so power
read 6% under the settled value (10.58 against 11.24 mW at tt), and the transient gain at ss_cold
read 20.40 dB against 21.24 dB once settled. Fix: the settling runs to 25 us on the coarse step,
power is averaged from 23 to 25 us and the tone starts at 25.2 us. The run takes about 2 s longer
per corner.

## Via dropped by the kit's procedure

After the resize, LVS found the top ends of the three gate resistors open. Their drop centre fell
half a grid step off, the rounded via2 box came out 0.275 um tall, and sky130::via2_draw refused it
with a message to stderr only, so the layout script drew the m3 drop without its via. Fix: the via
procedures of layout/lna_core.tcl snap the centre to the grid before they size the box.

## Model gain that rose with level

The model's one-tone sweep gained 0.8 to 1.3 dB before its run stopped near -11 dBm with too small a
time step at RF_IN, and 12 to 24 dB by +10 dBm at ss_cold and ff_cold. The input polynomial
G_M v + G2_IN v^2 turns over near 60 mV at tt, past which the input conductance is negative, and the
CS cubic has the sign of its linear term with nothing to bound it. Fix: each polynomial stops at its
turning point, which the model works out from the card, and each branch current is held between
zero and the current that pulls its output down to the cascode knee. The knees V_KNEE_P and
V_KNEE_N come from a DC sweep of cascode_load in the model bench at the same corner. The model now
compresses at every corner (doc/records.md).

## Model knee that broke the operating point

The first knee width was taken from the headroom current (VDD - V_KNEE) / R - I. Source stepping
drives it negative, the exponential of the smooth limit overflowed and the operating point failed.
A width of 1/32 of the quiescent current then bent the model's two-tone at ss_hot (IM3 slope 2.65),
because the -25 dBm peaks drive OUT_N past the knee. Fix: 1/128 of the quiescent current.

## Transistor IIP3 on open outputs

The transistor check in the records read -0.84 dBm at ss_cold with an IM3 slope of 2.73, against
-4.1 dBm from another deck with the mixer loads. The records drove open outputs, and their levels sat
above the 3:1 slope. With mixer_load on each output, levels moved down onto the slope and the step
halved, the two decks agree within about 0.5 dB. Fix: the records run the transistors with the
mixer loads and with open outputs at every corner, refuse a level set whose slopes are more than 0.1
from 1 and 3 at either time step, move the set down 5 dB at a time, and repeat the accepted set at
half the step. Where IM3 partly cancels near the 3:1 slope no set is accepted down to the numerical
floor at -55 dBm, and the records list the case as failed.

## Fault hidden by a refused two-tone fit

With the bounded model, the planted bleeder fault gave the model a two-tone whose IM3 slope was 3.8,
so the model bench refused its IIP3 and exited before it printed the agreement figure. The fault
then could not fail the agreement row. Fix: a refused two-tone fit leaves only iip3 unprinted, and
the other model figures are still printed, so the fault is caught by the agreement row again.

## Model input admittance from bare leaves

The first model card took Y_in from the cg_boost and cs_bleed schematics with D_CG and X held at AC
ground. Its C_IN was 1.5 pF against 2.3 pF on the extracted core, and the model read S11 -13.3 dB
where the transistors read -9.9 dB at tt. Two terms were missing: the extracted wiring on the input
side (M_CS gate to VSS alone is 0.23 pF) and the Miller part of the M_CS gate-drain capacitance,
which X, loaded by M_B and the bleeders, puts back on the pin. Fix: the model bench adds every
extracted capacitor of lna_core to the leaf that holds its nets, and takes Y_in with each block's
output loaded by the cascode's input admittance, y11 - y12 y21 / (y22 + Y_L). The model now reads
S11 -10.0 dB at tt.

## Input-node noise of the CS block

The model's NF read 9.7 dB at tt against 4.98 dB on the transistors. The input-node noise of each
block was taken as the sum of its RF_IN and output currents, which removes the M_CG channel noise in
cg_boost but adds the whole M_CS channel noise in cs_bleed, where no channel runs from X to RF_IN.
Fix: cs_bleed's input-node noise is its RF_IN current alone. The model NF is now within 0.2 dB of the
transistors at every corner.

## Third-order term from a transient

The first transfer curve was a 20 MHz sine at the pin, in the hope that every coupling capacitor is a
short there. The fitted third-order term of cg_boost ran from -0.57 to +0.01 A/V3 with the order of
the fit and the amplitude, because the coupled gates charge through their bias resistors after the
sine starts and drift through the whole record. Fix: a DC sweep in which the bias lines of the
coupled gates move with the input (the M_CS gate line, the amplifier gate line, and the M_CG gate
line following AMP through a VCVS), scaled to the RF transconductance. Fifth-order fits over
10, 15 and 20 mV now agree within 4% at tt.

## Two-tone floor

The first two-tone runs kept the pad and mixer fixtures and the 1 nF DC block. Every 10 MHz bin from
10 to 890 MHz held -80 to -90 dBV, so the IM3 slope read 1.2 and the intercept was refused. Without
the fixtures the floor fell only to about -117 dBV, still linear in the input, and that part was the
tail of the 1 nF DC block after the tones start (a 100 ns time constant in a 100 ns window). Fix: the
two-tone run drives the model alone through 50 ohm and a 1 uF block. The floor is now below -170 dBV
and the IM3 slope is 3.00.

## IIP3 of a cubic-only model

With third-order terms alone the model read IIP3 +7.1 dBm at tt, and a two-tone run on the extracted
core at the same levels read about +2 dBm. The cubic terms of the two paths have opposite signs, so
their IM3 partly cancels at the output, while the transistors also make IM3 from second-order
products mixed again. Fix: second-order terms on the input and on each path, from the same DC sweep.
The model now reads 4.5 to 4.6 dB below the transistors at tt and ss_cold, because its second-order
products are 2 to 4 dB stronger than theirs. We kept the pessimistic model.

## Model IM3 with the drains held

With the mixer loads the model read IIP3 3.5 to 4.9 dB below the transistors (-0.67 against +3.08
dBm at tt, -45 to -35 dBm per tone, reltol 1e-7). Phasors at each node of both two-tones, and the
model driven at RF_IN by the transistors' own pin spectrum, put the fault on OUT_N: the model's CS
path made -85 dB re 1 V of IM3 of its own where the transistors make -109 dB. A CS block bench
driven with the transistors' pin spectrum gave its cubic as -96 dB and its second-order mixing as
-94 dB, nearly opposite. The DC sweep held X and the outputs, and X swings twice the input: with X
free the CS path's third-order term is 16 times that with X held, and with the outputs free as
well it grows again (g3/g1 from -11.6 to -20.3 /V^2 at tt, +11.3 to -43.5 /V^2 at ss_hot). Fix:
the path curvature comes from a surface of the current sunk at the output, with the block driving
cascode_load and the output swept, and the output swing terms stay in the model as functions of
the output voltage. The input polynomial acts behind the CG lag, since it is the distortion current
of M_CG. The structures tried on the way, each at 400 and 410 MHz with the mixer loads:

| Structure | Result |
|---|---|
| Drain free, outputs held, input polynomial without lag | tt output IM3 -98.1 against -98.2 dB re 1 V at -35 dBm, but OUT_N 4.5 dB too strong and 10 degrees off, so the match was a coincidence |
| Drain and outputs free at DC, loaded by R_P and R_N only | tt output IM3 -103.4 against -98.2 dB, IIP3 2.6 dB high |
| As above, outputs loaded at DC to the mixer's magnitude at 400 MHz | tt output IM3 -104.9 against -98.2 dB |
| As above with the input polynomial behind the CG lag | tt IIP3 2.8 against 2.9 dBm, ss_hot -1.6 against +2.8 dBm |
| Output swing terms, CG swing current returned to RF_IN | tt +3.64, ss_cold -2.68, ff_cold +1.13 dBm, each further from the transistors than the kept model |
| TAU_CG raised to 60 ps at ff_cold, for the CG path's phase at 400 MHz | IIP3 1.36 against 1.34 dBm, no change |
| Output swing of the surface 50 mV in place of 100 mV | ss_hot 4.52 against 4.53 dBm at -40 dBm, no change |

The kept model is within 0.43 dB at tt and 0.23 dB at ss_cold, and 1.29 dB low at ff_cold (iip3_agree
bench of commit 0bbc90d). At ss_hot its IM3 slope at -45 to -35 dBm is 3.36 and the bench refuses
it. A cg_boost and cascode_load bench at ff_cold, driven with two clean tones, draws 6.19 uA of
difference-frequency current at the pin where the model draws 6.76 uA. That 0.8 dB is still open,
and about a third of it is the input current's dependence on the OUT_P swing.

At the two-tone's default tolerances (reltol 1e-6) the transistors' IM3 at -45 dBm per tone read
-130.4 dB re 1 V at tt, and -129.0 dB at reltol 1e-7, where -40 dBm moved only 0.13 dB. The IM3 is
then about 3e-7 V on a 1.2 V output. Halving the step moved neither level. The iip3_agree bench and
the records' transistor decks run at reltol 1e-7.

## Operating point of the input polynomial

A plain polynomial on the pin current has a second root where G_M v + G3_IN v^3 = 0, near 1.7 V at
tt, and with the DC block open the operating point landed there and the transient failed at once.
Bounding the terms with a tanh let the operating point fail to converge at ss_hot with the pad
diodes on the pin, and distorted the IM3 slope. Fix: the input polynomial acts on the pin voltage
less its 100 kHz low pass, so it carries no DC and the pin has one operating point.

## Attempts on the band-top noise with the wiring in mind

Runs of the estimate of the drawn core (the schematic with the extraction's wiring and finger
junctions, described in the noise note under Estimate of the drawn core), NF at ss_hot and ff_hot,
from the core of commit 35da890 (5.89 and 5.89 dB on the same estimate; 5.91 and 5.90 dB for the
entries run before the junctions were added, up to the density entries) unless an entry says
otherwise. None was taken, except as the change in the noise note says.

- Estimate with the extracted capacitors only: the phase error read 1.3 degrees under the
  extraction, because the drawn fingers put twice the schematic's junction on OUT_P and OUT_N and
  1.3 times on D_CG. The estimate now adds those junctions.
- Every balance branch 20 % up at the same densities (M_CG, MA, M_CS, MB and the bleeders 20 %
  wider, RKR 20 % longer): 5.55 and 5.64 dB, but RF_IN rose 20 % and M_CG fell to 0.077 V of margin
  at ss_hot, and S11 to -9.79 dB.
- M_B and the bleeders at 0.7 of their width on the same VCAS_N: X fell 60 mV, NF 6.03 and 6.02 dB,
  imbalance 0.84 to 0.93 dB. With X held by an ideal 60 mV higher VCAS_N: 5.89 and 5.87 dB.
- M_B and the bleeders at L = 0.18 or 0.20 um with the same W/L: X fell instead of rising, NF up
  0.05 dB.
- CEQ halved or left out, so that the CS path leads: 0.06 and 0.10 dB less NF for 4.8 and 10 degrees
  of phase error. The lead that the cancellation wants is worth about 0.01 dB per degree.
- 40 or 80 fF from the M_CS gate to OUT_P, to neutralise its Miller part: 0.08 dB less at 80 fF,
  with 0.92 dB of imbalance and no better S11.
- A lead in the boost amplifier (2 to 6 pF across R_S): it moves the phase by up to 3 degrees but
  not the NF (within 0.01 dB), and costs 0.25 dB of S11, because the lag of G_M takes no part in the
  cancellation residue and lowers Im(Y_in).
- M_CS and M_CG both at 1.5 times the reference density: at the same currents the lower G cost as
  much as the smaller gates gave (5.93 and 5.94 dB); with 12 % more current and R_K shorter,
  5.68 and 5.79 dB, worse than M_CS alone, and 0.104 V of margin at ss_cold.
- M_CS at 1.25, 1.67, 1.75 and 2 times the reference density: 1.25 gave 0.09 to 0.18 dB less than 1.5; at
  1.67 the imbalance spread over the five corners grew to 0.65 dB; at 1.75 and 2 ss_hot_lowres read
  1.27 and 2.05 dB of imbalance, 4.3 to 6.2 degrees of phase, and M_CS fell under 0.1 V of margin at ff_hot.
- M_CS at L = 0.20 um and 1.25 or 1.5 times the density, so that the two tracking errors cancel:
  up to 0.04 dB better than L = 0.22 um, but ff_cold_highres still read 0.54 to 0.92 dB.
- 15 % more CS current with R_AMP 35 % longer to raise G_M: G_M did not follow and the imbalance
  read 0.9 dB. With M_CG 15 % wider and R_K shorter instead: 5.70 and 5.77 dB, 0.1 dB less than the
  denser M_CS for the same power.
- Both loads 10 % longer: 0.11 to 0.15 dB less NF, mostly because M_B runs at a lower drain voltage,
  but M_B fell to 0.105 to 0.122 V of margin at ss_hot and 0.05 V at ss_hot_lowres. R_LN is now the longest
  that holds ss_hot_lowres, and R_LP is set by the balance.
- A larger boost gain (R_AMP 45 % longer) with M_CG at 0.8 of its width and R_K 25 % longer:
  5.42 and 5.40 dB, but S11 -9.78 dB and 0.70 dB of imbalance at ss_cold and 864 MHz.
- C_C of 8 or 9 units: NF 0.01 to 0.03 dB higher, since the smaller coupling ratio costs what the
  smaller bottom plate gives.
- M_CS at 0.80 of its width and 1.5 times the density (about a quarter more current than before): 5.43 and 5.46 dB
  with the centring of the change, at 12.73 mW, the whole of the 1.5 mW that the change may add.
## Reference sizes that did not hold the tracking

The bias spread under mismatch came from the 0.5 um2 reference transistor MN1. A threshold shift of
one sigma (7.7 mV) against about 74 mV on R_REF moved every branch current by 10 to 19%. The
attempts below were sized with the margins bench over 30 samples at the five corners
(`signoff sim signoff/balun_lna.toml margins --corner C --samples 30`) and the ac bench without
mismatch, all on the core of commit 35da890.

- MN1 and MN2 at L = 1 um and the same W/L, at the same current. The spread fell to 4.0 to 6.7%, but
  MN1 still led the per-device table, and PMOS mirror devices in weak inversion (MP1, MP2, MP3 and
  MPD at L = 1 or 2 um and 20 to 40 um wide) added 0.7 to 1.4% each.
- MN1 and MN2 at L = 2 um, four times the area again. 3.5 to 5.3%, with the rest from the PMOS legs.
- The pair at L = 0.25 um with 16 times the current (I_REF 200 uA, 0.7 mW). 3.0 to 5.5%, and the gain
  at ss_cold fell to 19.32 dB, 1.70 dB below tt, which fails the flatness row.
- The pair at L = 0.25 um with eight times the current and K = 16 (0.3 mW). 2.3 to 4.0%, but NF at
  ss_hot rose to 5.99 dB and S11 there to -9.84 dB, because the core current at ss_hot fell 4.5%
  against tt.
- The pair at L = 0.5 um with four times the current. 3.2 to 5.3%.

Every change of the pair moved the core currents over the corners by a few percent against tt, also
at L = 0.25 um, so no size kept the committed tracking. What was taken is the pair at L = 1 um with
four times the current, the PMOS pair at L = 4 um and the trim mirror output four times larger
(doc/bias.md). On the core before its second change it moved the imbalance without mismatch at
ss_hot from 0.28 to 0.32 dB and NF there from 5.86 to 5.98 dB (signoff run of balun_lna), which
the centring below took back on the new core. It has the least spread for 0.2 mW, and its tracking costs about 3% of core current
at ss_hot against tt.

## Centring on the redrawn core

The second change of the core was sized on an estimate with the bias before the matched reference.
Drawn and extracted with the matched reference, NF read 5.535 dB at ss_hot and the imbalance without
mismatch 0.304 dB there, because the longer reference pair gives about 3 % less core current at
ss_hot against tt than the pair at the core's L. These were the steps, each a signoff run of the
noise and ac benches on the extracted core:

- R_REF units 16.5 um (2.5 % more current): NF 5.49 dB at ss_hot, but the imbalance at ss_cold rose
  to 0.304 dB at 864 MHz with the higher currents.
- R_REF units 16.3 um: NF 5.44 dB, imbalance 0.32 dB at ss_cold and 0.34 dB at ff_hot. Not taken.
- CEQ 8.7 um with 16.5 um units: imbalance 0.20 dB at ss_cold, but the phase error at ff_hot read
  3.23 degrees against the 3 degree budget.
- CEQ 8.85 um: every locked corner held, but the phase error at the ss_hot_lowres crossing read
  3.06 degrees, a crossing row that was met.
- CEQ 8.95 um (taken): NF 5.48 dB at ss_hot, imbalance 0.30 dB at worst (ff_hot), phase error
  2.66 degrees at ff_hot and 2.84 degrees at ss_hot_lowres.

Each of these budgets is held by less than 0.02 dB or 0.2 degree, so the balance cannot pay for
more NF through CEQ or the currents.

## Start-up bench of the bias without the core's wire loads

The first signoff/bias_gm.toml included the lna_core netlist that LVS uses, which defines lna_core
without its estimated wire loads. ngspice keeps the first of two definitions of a subcircuit, so
the start-up bench of the bias ran that bare core in place of spice/lna_core.spice (7.06 against
7.05 us at ss_cold). Fix: the configuration includes the core's leaves alone
(build/layout/core_leaves.spice), and the deck's lna_core with its wire loads is the one simulated.


## R_REF in the loads' units

R_REF had been four parallel 1 x 16.5 um units, a width that the kit's generator does not draw.
Redrawn as four series units of 5.73 x 5.05 um, the width and orientation of the loads, it tracks a
load unit within 0.15 % over the five corners, where the 1 um units strayed from -1.1 % (ss_cold)
to +1.2 % (ff_hot) against tt (ngspice on the resistors alone at each corner, run by hand). That
stray had held the current at ff_hot about 1.5 % lower, and the nominal balance had been centred on
it. With the tracking units and the bias schematic, the imbalance without mismatch read 0.34 dB at
ff_hot (ac bench, extracted core), over its 0.3 dB budget.

With the drawn bias the core currents fell a further 1.5 %, and the first signoff of the drawn
bias read NF 5.55 dB at ss_hot and the imbalance 0.38 dB at ff_hot and 0.32 dB at ss_cold (noise
and ac benches, extracted core and bias). Two causes:

- The schematic had MP2 as one 80 um finger and MP3 as one 20 um finger, which the kit's models bin
  apart, so its 1:4 was not exact. The drawn units are all 20 um fingers. The schematic now gives
  every PMOS its drawn fingers.
- RRCP was drawn as two 0.35 um halves, which adds a pair of heads (3.8 %) and raised VCAS_P and
  D_CG by 14 mV.

Fix: RRCP is eight 1.41 x 11.89 um segments, which stay within 0.6 % of R_REF over the corners
where the 0.35 um resistor strayed 3.2 % each way between ss_hot and ff_hot. That cut the spread of
the balance between those corners by 0.07 dB. R_REF units went to 4.93 um for 2.4 % more current,
which brings NF at ss_hot back to 5.46 dB, and the length of the RRCP segments sets the balance
centre (doc/bias.md). These were estimated by ngspice runs of the ac and noise decks of the signoff
run with the extracted bias netlist edited, and confirmed by `signoff sim` on the redrawn bias.

Dropped on the way, all as estimates on the schematic of the core (outside CI):

- CG replica resistor RKR at 5.73 um width: 0.05 dB less spread of the balance, but a taller row
  of the core, and alone not enough.
- M_CS and MREP 10 % wider at the same current: 0.05 dB less spread, but the balance moved 0.2 dB
  and the phase error at ff_hot rose 0.4 degree.
- RRCN 10 % longer for NF: NF 0.08 dB lower at ss_hot, but the phase error at ff_hot rose
  0.3 degree, within 0.1 degree of its budget.

## RRCP chain shorted at its fold

The first drawing of the eight RRCP segments joined the upper row in the same top and bottom
pattern as the lower one. At the fold the fifth segment's bottom then met both the fourth segment's
top and the sixth segment's bottom, and LVS found 5 resistors against 3 with three ends on one net.
Fix: after the fold the joins alternate from the top.

## Drawing bias_gm

- W = 1 um read as an integer in the script, so half of it was 0 and the gate track fell onto the
  diffusion centre (m1 spacing errors). The widths are taken as reals.
- The drain track of the 1 um devices sat 0.095 um from the gate track (1,107 m2 spacing errors).
  The gate track is 0.05 um higher and the source and drain tracks moved in.
- Units abutted at 0.17 um with touching rings: Magic refuses taps that abut between subcells (888
  errors). The units stand 0.8 um apart under one n-well per PMOS row.
- Replica legs and line switches on the MIM channel, to save buses in the mirror channels, left no
  room for the MIM columns' VSS drops. Reverted.

## IIP3 agreement at tt on the drawn bias

The iip3_agree bench was written on the design before the bias was drawn, where the transistors'
IM3 at tt was within 0.1 of the 3:1 slope at -45, -40 and -35 dBm per tone and the model read
0.43 dB from them. On the drawn and re-centred bias, with the three levels in one deck, the
transistors' slope over that set read 3.13 and the bench refused it (signoff run of balun_lna at
commit 0d990e6). The same deck by hand at -55, -30 and -25 dBm gave slopes of 3.48, 3.19, 3.08, 3.14
and 3.44 between neighbouring levels from -55 to -25 dBm. The output IM3 is a near cancellation of
the pin's IM3 carried by both paths against the CG path's own (doc/datasheet.md), and the new VCAS_P
and VCAS_N levels moved the residue.

With each level in a deck of its own (commit 8e86b0c) and the labelled extraction of bias_gm, the
clean CI run of commit 8e9e847 read a slope of 3.07, +2.92 dBm on the transistors against +3.69 dBm
for the model, and the row is met at 0.76 dB. The transistors' slope at tt is therefore within a few
hundredths of the limit, and moves by that much with the deck form and the order of the netlist.
The slope limit was not widened.

## Model IM3 at ff_cold and ss_hot

With the bias drawn, the model of commit 0d990e6 read IIP3 +1.54 dBm at ff_cold against +2.82 dBm on
the transistors (iip3_agree bench, mixer loads, -45 to -35 dBm per tone, build/iip3_ff_cold_base),
and at ss_hot its IM3 slope was 3.35, so the bench refused it. We took phasors of the 390 MHz
product at each output and of the pin, on the transistors and on the model at the same levels.

At ff_cold and -40 dBm per tone the model's pin carried 0.86 dB too much second-order voltage, at
10 MHz and at 810 MHz alike, and 0.97 dB too much IM3, and both outputs carried it on (OUT_P 0.9 dB,
OUT_N 1.7 dB too strong, phases within 3 degrees). The same excess at both frequencies points at
the input's second-order current, not at the pin's admittance, which agrees with the transistors
within 1 ohm from 40 to 800 MHz. Two parts of it were found:

- The input terms had been scaled from DC to RF by the whole input conductance, which holds more
  than the CG device. They are that device's own current (the pin's surface terms are exactly
  those of the path with the opposite sign), so they now scale as its drain current does, 0.17 dB
  lower at ff_cold.
- The CG device's current depends on the OUT_P swing through the cascode, and that part leaves
  the pin too. GUW_IN (u w at RF_IN, from the same surface) takes 0.3 dB off the pin's
  second-order voltage at ff_cold.

At ss_hot, OUT_N is at 0.81 V and the N cascode has about 0.1 V in hand, so its swing terms are
large, and the two outputs' IM3 nearly cancel in the model. The transistors at -45 dBm put
-133.4 dB re 1 V on OUT_N and -123.4 dB on OUT_P. The model put -124.0 and -123.2 dB there. The
mixer load alone, with every nonlinear term of the model set to zero, gives -123.5 dB at the
differential output (IIP3 +0.4 dBm, slope 3.08), nearly opposite to the model's own IM3. The surface
terms had been scaled as currents of the input block, divided into the cascode at RF as at DC. They
are now read at the DC input that sinks as much at the output as the RF input does, so that a term
in u^j w^k scales with the j-th power of the path's RF-to-DC ratio (0.84 for the CS path at ss_hot,
nearly 1 elsewhere). This took the model's OUT_N product at ss_hot to -130.4 dB.

| Corner | Transistors | Model of 0d990e6 | Model now | Difference now |
|---|---|---|---|---|
| tt | +3.04, slopes 1.00 and 3.13, refused | +3.30 | +3.69 | 0.65 dB against the refused fit |
| ss_cold | -2.11 at -45 dBm, -2.03 at -40 dBm | -2.29 | -2.11, slopes 1.00 and 3.07 | 0.0 dB at -45 dBm |
| ff_cold | +2.82 | +1.54 | +2.08 | 0.74 dB |
| ss_hot | +2.25 at -45 dBm alone | +4.29, slopes 1.00 and 3.35 | +1.49, slopes 1.00 and 3.05 (+1.60 at -45 dBm) | 0.65 dB at -45 dBm |

IIP3 in dBm with the mixer loads. The model of 0d990e6 at tt and ss_cold is its two-tone on the card
of that commit (build/explore). The rest are iip3_agree runs of commits 0d990e6 and 84b2501
(build/iip3_CORNER_base and build/iip3_CORNER_final, tt repeated in build/iip3_tt_final2 on
8e86b0c). The transistors' single deck at ss_cold passed the bench's 600 s limit of one ngspice run
after two of its three levels, so those two are given per level.

Structures tried, each as a model two-tone with the mixer loads at -45, -40 and -35 dBm on the card
of the corner (one-off decks in build/explore, IIP3 in dBm, tt / ss_cold / ff_cold / ss_hot):

| Structure | Result |
|---|---|
| Input u w, u^2 w and u w^2 with the first scaling | +3.56 / -2.58 / +1.31 / +4.71 (slope 3.38) |
| Input u w alone with the first scaling | +3.49 / -2.25 / +1.77 / +4.33 (slope 3.42) |
| Input terms scaled as the CG drain current, first path scaling, u w | +3.39 / -2.14 / +2.19 / +4.00 (slope 3.34) |
| As kept, with u^2 w and u w^2 at the input as well | +3.72 / -2.43 / +1.47 / +2.12 (slope 3.11) |
| As kept, without the input u w | +3.56 / -2.10 / +1.82 / +1.54 (slope 3.11) |
| Model output swing terms of OUT_N set to zero, ss_hot | -2.00, IM3 5 dB too strong |
| Fit over 10 mV of input, or 50 mV of swing, or order 4 or 6 (refit of the stored surfaces) | every term within 2 % at ff_cold, CS cubic within 5 % at ss_hot, so the fit range is not the cause |

The u^2 w and u w^2 input terms are the same device's current and belong in principle, but they
made ff_cold and ss_cold worse by 0.3 to 0.6 dB and were left out. At ss_hot the kept model's IM3
slope is 3.05 in the bench and 3.10 to 3.12 in the one-off decks, close to the limit of 0.1, because what is left
at the differential output is the difference of the mixer load's own IM3 (slope 3.08) and the
model's. The transistors' three levels at ss_hot on the kept model's run had not finished at the
time of this note, so the difference is given at -45 dBm, from the deck of build/iip3_ss_hot_base.
The transistors' three-level deck took about 15 min at ss_hot and 11 min at tt and ss_cold on the
shared machine, past the 600 s limit of one ngspice run in the bench. Fix: iip3_agree runs each
transistor level in a deck of its own.

At tt the transistors on the drawn bias have an IM3 slope of 3.13 at -45 to -35 dBm (3.42, 2.95 and
2.75 dBm per level), so iip3_agree refuses the transistor side there and its row reads not
measured, whatever the model gives (build/iip3_tt_final2). This is not fixed here.

## The records compared the model and the transistors on different levels

The records of the final design (`make records` on the netlists of commit 09d461f, 143 min) fitted
the model's two-tone at -35, -30 and -25 dBm per tone and the transistors at the highest set where
their own slopes were clean. With the mixer loads that read -1.19 dB at ff_cold, where the
transistors were clean at -35 to -25 dBm, and no model figure at ss_hot, where the model's slope was
3.39. Cause: with the mixer loads the model's own IM3 slope at -35 to -25 dBm is 3.12 to 3.40 at
ss_hot, ss_cold, ff_cold and ff_hot, and its figure there was fitted at a slope limit of 0.3, so the
two fits sat on different parts of the IM3 curve. Fix: the records run the model at every level set
at the transistors' tolerances and slope limit, pass over a set where either side is refused, and
take the difference on the same levels (benches/records.py, commits c6c7fb8 and 7801348). On the
netlists of commit 7801348, with the transistor decks of the 09d461f run reused and the lower sets
at ss_cold and ff_cold run new, the differences are +0.76, -0.81, -0.05, -0.86 and -0.00 dB at tt,
ss_hot, ss_cold, ff_cold and ff_hot (doc/records.md). This also settles the three-level transistor
fit at ss_hot that an earlier note left unfinished: +2.30 dBm, slope 3.03, against +1.49 dBm.


## Bias restart after a short supply interruption

The start-up kept its state on CSU. MSR clears SU only while EN is low, and MSC charges it once the
reference runs, so SU stood at 0 V only after a supply ramp from 0 V or an EN low pulse. With EN
tied to the supply, a supply interruption left SU charged. The drain junction of MSC discharges it
into the dead supply only to about a diode drop, so when the supply came back SU sat at 0.5 to
0.7 V and MSI had too little gate drive to start the reference. At ss_cold, where the L = 4 um
PMOS threshold is highest, the extracted circuit restarted as follows (hand-run decks made from
the startup bench's run folder, supply back in 100 ns, supply current within 2 % of its value
before):

| Interruption | Restart |
|---|---|
| 1 us at 0 V | no supply current 60 us after the return |
| 20 us at 0 V | no supply current 60 us after the return |
| 20 us at 0.2 V | 53.2 us |
| 300 us at 0 V | 30.0 us |
| 1 ms at 0 V | 22.0 us |

Over six lengths (0.2 us to 1 ms) and five floors (0 to 1.1 V) on the schematic (hand-run decks,
timed on the supply current alone), 16 of the 30 cases at ss_cold missed 20 us, and none at the other locked corners or at the three crossings.

Fix: three nfet_01v8 of 0.42 / 16 um in series, gated by ENP, pull SU towards VSS whenever the
reference is off. They draw 0.6 to 2.4 uA over the locked corners and crossings (ngspice on the
stack alone), against the 7.6 to 16 uA that MSC gives at the reference's operating point (a quarter
of the reference current in the startup bench on the schematic), so SU still rises to within 28 mV
of VDD once the reference runs (the schematic sweep below). The same schematic sweep then read at most 7.7 us in all 240 cases at the
five locked corners and three crossings. The dip bench now holds five interruptions at every
corner (project row startup_dip), and the margins bench holds SU near VDD in every mismatch sample
(project row startup_idle).

## Equal load currents and equal loads

The specification's block list has the bleed set so that the CS load current equals the CG
current, into matched loads. The core does not do this. With N = 3 the CS branch carries
I_CS / 3, and the CG branch carries what balance needs from its own transconductance, so R_LN takes
2.28 to 2.53 times the current of R_LP over the locked corners, and R_LP is 7.78 um long against
6.14 um so that G_M R_LP equals G_CS R_LN (loads bench on the extracted core and bias, the signoff run of balun_lna in the clean CI run of commit 065e648, project rows
load_currents and load_sizes). The balance then holds for the mixer load only.

Cause: the modified bleed splits the signal current of M_CS in the same ratio as its DC current, so
the CS path gives G_CS = (gm/Id)_CS a I_L. With M_CS at 14.7 /V (tt), a CS transconductance near
the 20 mS that the match and the cancellation want needs I_L near 1.5 mA. With equal loads, balance
needs G_M = G_CS, and equal currents put that I_L in M_CG as well, which must then run at about
2.5 times the reference density to keep G_M there. The CG source sits at 0.28 V at tt and at most
0.33 V at ss_hot, because the CG stack has no more headroom at 1.62 V, so the sink R_K conducts
G_K = I_L / V(RF_IN), 4 to 5.6 mS against 2.3 mS now. R_K's own noise then doubles, and the larger
input conductance G_M + G_K lowers the RF_IN swing for a given source current, which raises every
share that is not cancelled (M_CS, M_B, the loads). With equal loads the cancellation needs
G_CS = 1/Rs + G_K, which with that G_K needs about 2 mA in each load and 18 mW (an estimate
from the terms and currents at tt). A smaller I_L with
more bleed units raises the share of M_B, because the bleeders hold X at a low impedance and pass
(N - 1) / N of its channel noise to OUT_N. The published form has a 2.8 V supply, so its CG
source can sit far higher for the same sink current.

Three attempts, each on the schematic leaves with the estimated core wiring of
spice/lna_core_wires.spice added to the library netlist by hand, with `signoff sim --schematic` at
the five locked corners, outside CI. On that estimate
the present design reads NF 5.21 dB at ss_hot and 4.91 dB at ff_hot, against 5.46 and 5.11 dB
extracted. Budgets are at ss_hot and 864 MHz, in parts of F (noise_budget bench on the same netlist).

1. N = 3, every load at the present CS point. I_A = I_B = 1.53 mA at tt (ratio 1.01, 0.94 to 1.06
   over the corners), R_LP = R_LN = 6.14 um, M_CG 90 um over MCGR 6.52 um (13.8 times the IB_CG
   leg), R_K 1.9 um, and the boost amplifier at half current (M_AMP 50 um, two R_S units) to stay
   under 14 mW (13.95 mW at tt). NF 6.00 dB at ss_hot and 5.91 dB at ff_hot. G_CS / G_M spread
   from 0.94 (ss_cold) to 1.31 (ff_hot), for an imbalance of 2.11 dB at ff_hot without mismatch,
   and M_CG went 0.016 V into triode at ss_hot. Budget: M_CS 1.04, M_B 0.48, R_K 0.32, M_CG 0.32,
   R_LP 0.26, R_LN 0.17, F - 1 = 2.98 (present design 0.78, 0.37, 0.13, 0.33, 0.22, 0.13 and 2.32).
2. N = 4, three bleed units, I_L 1.17 mA at tt (ratio 1.01), all four load units 8.2 um, M_CG
   75 um over MCGR 7.14 um, R_K 2.9 um, amplifier at half current (13.47 mW). NF 6.04 dB at ss_hot
   and 5.67 dB at ff_hot, imbalance 2.62 dB at ss_cold, least saturation margin 0.004 V at ff_hot.
   Budget: M_CS 0.78, M_B 0.63, M_CG 0.46, R_LP 0.26, R_K 0.24, R_LN 0.16, F - 1 = 3.01.
3. As 2, with M_B and the bleeders at half width (18 um) for less channel noise from M_B, and the
   VCAS_N replica MRCN at 1 um to hold X (13.64 mW). NF 5.65 dB at ss_hot and 5.36 dB at ff_hot,
   imbalance 2.63 dB at ss_cold, least saturation margin 0.004 V at ff_hot. Budget: M_CS 0.76,
   M_CG 0.50, M_B 0.35, R_LP 0.26, R_K 0.24, R_LN 0.15, R_AMP 0.14, F - 1 = 2.67.

One more sizing run on attempt 3 did not help: M_CS and MREP at the reference density (825 and
70.5 um, the same currents) raised G_CS / I_L by 7 %, and read 5.82 dB at ss_hot with the larger
gate and drain capacitance.

Each attempt reads at least 0.44 dB more NF at ss_hot than the present design on the same estimate,
so the extracted core would read about 5.9 dB against the specification's 5.5 dB, and each loses
the balance over the corners, because M_CG then runs far from the reference density while M_CS
does not. The core is unchanged. The rows load_currents and load_sizes stay in signoff/pending with
the present figures, and the documents say that the outputs carry different currents into loads
of different lengths.

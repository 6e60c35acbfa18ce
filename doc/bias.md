# Bias and boost scheme

The first core biased M_CG, M_CS and the boost amplifier from replicas in bias_gm, built on a
constant-gm reference of long (L = 4 um) devices. Over the five corners G_M ran from 7.7 to 23.1 mS
while G_CS ran from 13.2 to 19.5 mS, because the amplifier replica sat in weak inversion at a much
lower drain voltage than M_AMP, and because M_CG ran in velocity saturation at gm/Id near 4 while
M_CS ran near 16. This note is the scheme that replaced it.

## Principle

Every transconductance that enters the balance comes from an nfet_01v8_lvt device whose current is
a fixed multiple of the reference current, so the constant-gm reference sets each gm as c / R_REF
with a constant c of its own, and the gains, which go as gm R_L or gm R_AMP, track because R_REF,
R_L and R_AMP are all res_high_po. The constants stay equal over the corners only where the devices
share the L and the current density of the reference transistor, and three groups depart from it:

- M_CS and its replica MREP run at L = 0.22 um and 1.5 times the density of M_CG, for less
  capacitance on the input node and at X (doc/noise.md). Their gm drifts against that of M_CG over
  process and temperature, which widens the spread of the imbalance without mismatch (below). At
  L = 0.20 um the drift took the imbalance at the ff_cold_highres crossing to 0.88 dB.
- M_AMP and its replica run at twice the density of M_CG.
- The reference pair itself is at L = 1 um for matching (below). This moves about 3 % of the core
  current from ss_hot towards ff_hot against tt, against a pair at the L of the core. The pair
  is 32 and 128 um wide (K = 4) in 2 um fingers, with I_REF about 44 uA at tt.

The replicas and the boost amplifier:

- M_CS, M_CG and M_AMP each have a replica inside the core at their own density, fed by PMOS legs of
  the trim mirror: MREP (M_CS / 11.7, split on both sides of M_CS), MCGR (M_CG / 5.7, over 5.7 R_K so
  its source sits at the RF_IN level) and MAMPR (M_AMP / 5, over 5 R_S).
- The boost amplifier is a resistor-degenerated common source (25 ohm, gm R_S near 0.5) with a
  cascode MAC whose gate is on VCAS_N. The cascode holds the drain of M_AMP near 0.5 V, far closer to
  its diode replica than the 1.7 V it would see without, and keeps the large M_AMP drain off the AMP
  node. With a 60 ohm load, A = gm R_AMP / (1 + gm R_S) is 0.59 at tt.

Balance with equal densities needs (gm/Id)_CS / (gm/Id)_CG = (1 + A + gmb/gm) / a, which equal
densities cannot give while both outputs carry the same DC current. We therefore let the outputs
carry different currents. The CG branch carries a I_L / (1 + A + gmb/gm) and the CS branch carries
I_L = I_CS / N, with N = 3: 0.64 and 1.54 mA at tt (loads bench, extracted core and bias, the signoff run of balun_lna in the clean CI run of commit 065e648). R_LP is the
longer load, so that G_M R_LP equals G_CS R_LN (next sections), and OUT_P sits about 0.3 V above
OUT_N. The specification's block list asks for equal currents into matched loads. The project rows
load_currents and load_sizes hold that and stand open, because equal currents cost 0.4 to 0.8 dB
of NF at ss_hot in every sizing tried (doc/failures.md, Equal load currents and equal loads).

The boost gain is kept low on purpose. A larger A lowers the M_CG current but delays G_M by the
amplifier pole, and CEQ on OUT_N must then delay the CS path by the same time, which also lowers
OUT_N at the top of the band. At A = 1.05 that slope took 0.4 dB of the imbalance budget. At
A = 0.6 the imbalance is flat across the band. CEQ is 0.09 pF, more than the 0.07 pF of an M_CS at
0.25 um, because the shorter M_CS makes the CS path faster.

## Operating point at tt

From the ac, tran and margins benches of `signoff run signoff/balun_lna.toml` on the extracted core
(bias_gm schematic), tt, 1.8 V, 27 C. The M_CS current is the schematic figure of the noise note,
and the reference current and the output and cascode levels are from the margins deck at tt rerun
with those nodes printed.

| Quantity | Value |
|---|---|
| Supply current | 7.32 mA (13.19 mW in the tran bench after start-up) |
| M_CS, split to MB and two bleed units | 4.4 mA (schematic, before the reference change) |
| Reference current (each branch of the reference) | 44 uA |
| RF_IN, D_CG, X | 0.28, 0.55, 0.28 V |
| OUT_P, OUT_N | 1.47, 1.16 V |
| VCAS_P, VCAS_N | 1.22, 1.15 V |

## Headroom at 1.62 V and 125 C

Constant-gm currents rise at the hot corners, so drops do too. The CG stack is the tight one. R_K is
400 ohm, so RF_IN sits near 0.27 V at tt. D_CG is set by the VCAS_P replica (MRCP at MA density over
a 24.3 um res_high_po), about 0.26 V above RF_IN. MA is 100 um wide so that its gate-source voltage at
125 C leaves the VCAS_P source leg at least 0.1 V. The trim mirror legs are 40 um wide at L = 1 um for
the same reason. The CS side holds X near 0.28 V through the VCAS_N replica at MB density. The
margins bench holds every core transistor and every bias_gm leg that sources a bias line to 0.1 V
above saturation. The least is 0.124 V at ss_cold on the locked corners, and 0.110 V at the
crossing of slow transistors with low resistors at 1.62 V and 125 C. Under 30 mismatch samples the
least is 0.099 V (ss_cold) and 0.057 V at that crossing.

## Spread over the corners

The terms bench (schematic, short-circuit output currents at 100 MHz, `signoff sim
signoff/balun_lna.toml terms --schematic` at each corner) reads G_M 17.7 mS, G_CS 18.7 mS and G_K
2.5 mS at tt, and G_CS / G_M from 1.02 (ff_cold) to 1.13 (ss_hot) over the five corners, against
0.84 to 1.75 with the first bias. These terms are of the core before its second change and were
not rerun. On the redrawn core the gain stays within 19.94 to 21.80 dB, and the imbalance without
mismatch within -0.28 dB (ss_hot) and +0.29 dB (ff_hot, 48 MHz) over the five corners (ac bench,
signoff run). The remaining spread is a temperature dependence of gm_CG
against gm_CS, because M_CG runs with its source 0.27 V above the substrate, and the drift of M_CS
at 0.22 um against the 0.25 um devices. Putting M_CG in its own p-well removed gmb but not the
spread.

## Second change of the core: densities and loads

The change described in the noise note (Second change: a faster M_CS, a lighter G_M and unequal
loads) moves three parts of this scheme. The layout follows it.

- M_CS and MREP run at 1.5 times the reference current density: MREP is 47 um for the same IB_CS
  current (M_CS / 11.7), and M_CS is 550 um, so it carries 4.41 mA at tt (3.65 mA before) with a
  quarter less gate and drain capacitance. M_AMP and MAMPR run at twice the reference density (100 and 20 um, the
  same current), with R_AMP 10 % longer to hold A. M_CG keeps the reference density, so gm_CS now
  drifts against gm_CG with the inversion level as well as with L; the imbalance without mismatch
  stays within 0.26 dB over the five locked corners on the estimate of the drawn core, and the
  resistor crossings move apart (0.44 dB at ff_cold_highres, 0.38 dB at ss_hot_lowres).
- M_CG is 113.6 um (M_CG / 5.7 for MCGR, RKR unchanged) and R_K is 6.43 um long, so I_CG is 8 %
  lower at the same RF_IN level and G_M sits further under 1/Rs.
- The loads are units of one width and two lengths: R_LP is 7.78 um and R_LN and the bleed resistors 6.14 um
  (1.27 to 1). R_LP balances the lower G_M; R_LN is the longest that keeps M_B 0.1 V in saturation
  at ss_hot_lowres, where the constant-gm drops are largest. Their ratio is a length ratio of one
  res_high_po width, so it holds over the resistor corners.
- M_B and the bleeders are 36 um (one density, one drain voltage), which holds X for the M_CS margin
  at ff_hot (0.126 V).

On the redrawn core with the matched reference below, the least nominal saturation margin over the
five locked corners is 0.124 V (ss_cold), and 0.099 V in the worst of 30 mismatch samples.

## Matching of the reference

Every branch current is a multiple of the reference current, so a threshold offset between MN1 and
MN2 moves every drop and overdrive in the core at once. The levels of RF_IN, D_CG and X moved
together under mismatch (correlation 0.93 to 0.98 at ss_hot), and one sample at ss_hot put a
bleeder finger 26 mV into triode. MN1 was 2 / 0.25 um, so one sigma of its threshold (7.7 mV)
stood against about 74 mV on R_REF.

The reference is now sized for its spread:

| Device | Before | Now | Reason |
|---|---|---|---|
| MN1 | 2 / 0.25 um | 32 / 1 um, 16 fingers | 1 mV of sigma, four times the current |
| MN2 | 8 / 0.25 um, 4 fingers | 128 / 1 um, 64 fingers | K = 4, fingers of MN1's width |
| R_REF | one 1 x 16.7 um unit | four 5.73 x 4.93 um units in series | the loads' width and orientation (below), I_REF 45 uA at tt, 64 mV on R_REF |
| MP1, MP2 | 20 / 2 um | 80 / 4 um | 0.33 mV of sigma at a higher overdrive |
| MP3, MSC | 20 / 2 um | 20 / 4 um | a quarter of MP2, so the trim mirror keeps its input of about 11 uA |
| MLB, ML0, ML1, trim switches | 13, 1 and 2 units | 52, 4 and 8 units, switches 4 um | trim mirror output four times its input |
| MPD | one 40 / 1 um unit | four units | four times the area at the same density, so the output legs keep their sizes |

The reference and the trim mirror take 0.2 mW more than before. The R_REF length was chosen to win
back the NF at ss_hot that the tracking of the longer pair had cost (doc/noise.md), first with
1 um units and then with the units of the loads (next section).

## Tracking of the drawn reference

Every gain goes as gm R_L with gm = c / R_REF, so R_REF is drawn in the units of the loads: four
res_high_po segments 5.73 um wide, in the loads' orientation, in series. Against one load unit
(5.73 x 6.14 um) its value stays within 0.15 % over the five corners. The 1 um units that the
schematic had before, which the kit's generator does not draw, strayed from -1.1 % at ss_cold to
+1.2 % at ff_hot (ngspice on the resistors alone at each corner, run by hand).

The nominal balance had been centred on that stray, and the drawn bias moved the currents as well,
so the reference was re-centred (doc/failures.md, R_REF in the loads' units):

| Part | Before | Now | Reason |
|---|---|---|---|
| R_REF | four 1 x 16.5 um units in parallel | four 5.73 x 4.93 um units in series | tracks the loads, and 2.4 % more current than 5.05 um units for NF at ss_hot |
| RRCP | one 0.35 x 24.3 um resistor | eight 1.41 x 11.89 um segments in series | within 0.6 % of R_REF over the corners, against a 3.2 % stray each way at ss_hot and ff_hot, and its total sets the centre of the balance |
| MP1, MP2 | 80 / 4 um in one finger | 80 / 4 um in four 20 um fingers | as drawn, so that MP3 (20 / 4 um) is an exact quarter in the models' bins |
| MPD and its legs | 40 / 1 um units in one finger | 40 / 1 um units in two 20 um fingers | as drawn |

RRCP sets VCAS_P and with it D_CG, and the balance moves 0.04 dB for each um of the RRCP
segments. A narrow RRCP rose against the loads at low resistance (ff_hot) and fell at high
resistance (ss_hot), which pushed the two hot corners apart. RRCN (0.69 um) strays the same way,
but a higher VCAS_N lowers OUT_P - OUT_N, so its stray draws the hot corners together and it was
left as it is. The balance is still
set by the drift of M_CS against M_CG, and the figures below hold each budget by a few hundredths
of a dB:

| Corner | Imbalance (dB, at most 0.3) | Phase error (deg, at most 3) |
|---|---|---|
| tt | 0.214 | 1.19 |
| ss_hot | 0.281 | 1.60 |
| ss_cold | 0.270 | 0.78 |
| ff_cold | 0.086 | 1.62 |
| ff_hot | 0.284 | 2.82 |

These are from `signoff sim signoff/balun_lna.toml ac --corner C` on the extracted core and the
extracted bias of commit 1f017bc. NF at ss_hot reads 5.46 dB in the noise bench of the same design.

### Spread under mismatch

Margins bench over 30 fixed-seed samples at each corner (`signoff sim signoff/balun_lna.toml margins
--corner C --samples 30`, or the margins bench of `signoff run signoff/balun_lna.toml`). "Before"
is the design of commit 35da890 on its extracted core with the bias_gm schematic. "Now" is the
signoff run of commit 0d990e6 on the extracted core and the extracted bias, in which every drawn
unit of the reference and the mirrors takes its own mismatch draw. The project rows bias_spread
(sigma/mean of the RF_IN level at most 0.05) and saturation_mismatch (at least 0.05 V in every
sample) hold these in the signoff run.

| Corner | RF_IN over 30 samples, before | sigma / mean, before | least margin, before | RF_IN over 30 samples, now | sigma / mean, now | least margin, now |
|---|---|---|---|---|---|---|
| tt | 0.206 to 0.371 V | 14.1 % | 0.127 V | 0.265 to 0.292 V | 2.1 % | 0.130 V |
| ss_hot | 0.281 to 0.440 V | 10.7 % | -0.026 V | 0.320 to 0.347 V | 1.8 % | 0.107 V |
| ss_cold | 0.136 to 0.296 V | 18.7 % | 0.082 V | 0.185 to 0.211 V | 2.9 % | 0.094 V |
| ff_cold | 0.164 to 0.329 V | 16.8 % | 0.134 V | 0.234 to 0.261 V | 2.4 % | 0.155 V |
| ff_hot | 0.267 to 0.422 V | 11.0 % | 0.025 V | 0.343 to 0.369 V | 1.7 % | 0.109 V |

At the crossings of signoff/crossings.toml the least margin is 0.076 V (ss_hot_lowres, sample 22,
saturation_mismatch row of `signoff run signoff/crossings.toml` on the same design).

The other levels that the margins bench prints spread alike in the same samples:

| Corner | D_CG over 30 samples | sigma / mean | X over 30 samples | sigma / mean |
|---|---|---|---|---|
| tt | 0.505 to 0.551 V | 1.7 % | 0.263 to 0.290 V | 2.6 % |
| ss_hot | 0.576 to 0.619 V | 1.5 % | 0.288 to 0.315 V | 2.4 % |
| ss_cold | 0.357 to 0.403 V | 2.3 % | 0.205 to 0.229 V | 3.0 % |
| ff_cold | 0.497 to 0.542 V | 1.7 % | 0.249 to 0.275 V | 2.7 % |
| ff_hot | 0.628 to 0.669 V | 1.3 % | 0.295 to 0.324 V | 2.3 % |

The drops across the loads and the cascode lines spread more than these levels. The review of this
change read the drain voltage of M_B (OUT_N - X) at 4.3 to 4.4 % and VDD - VCAS_P at 5.5 to 6.4 %
over 30 samples at ss_hot and ss_hot_lowres, against 2.1 to 2.2 % for RF_IN (margins decks rerun
with those nodes printed, before the currents were centred). The row that binds the headroom in
every sample is therefore saturation_mismatch, and bias_spread measures the reference alone.

### Share of each device

One threshold shift of one sigma per device, the sigma being the kit's mismatch coefficient over
the square root of the device's area, on the margins deck of the nominal run at ss_cold (extracted
core, bias_gm schematic), where the spread is largest. This was a hand run outside CI (ngspice `alter` of each device's delvto before
the transient). Changes of the RF_IN level:

| Device | Sigma | RF_IN | X |
|---|---|---|---|
| MN1 | 0.96 mV | +2.0 % | +1.5 % |
| MN2 | 0.48 mV | -1.0 % | -0.7 % |
| MPD | 0.46 mV | -0.9 % | -0.7 % |
| MP3 | 0.65 mV | +0.7 % | +0.5 % |
| MP2 | 0.33 mV | -0.7 % | -0.5 % |
| MNM | 0.43 mV | +0.7 % | +0.5 % |
| MOCG | 0.29 mV | +0.6 % | 0 |
| MRCN (VCAS_N replica) | 7.7 mV | 0 | +2.7 % |

Their root sum of squares for RF_IN is 2.8 %, against 3.3 % over the 30 samples, which also hold the
replicas in the core. In the same hand run on a reference with the pair at L = 1 um and the current
as before, MN1 alone moved RF_IN by 4.1 % per sigma, and the PMOS devices in weak inversion at
L = 2 um by 0.7 to 1.4 % each, which set the sizes above. MRCN is the largest term at X. It is a
replica of M_B at M_B's L and density, so it can only grow with its current, and X has the margin
(0.099 V at worst).

## Start-up

The reference also has a stable state with no current. MSI, a 0.42 / 4 um PMOS fed from VDD through
MSE, injects a few uA into VBN while its gate SU is low. MSC, a quarter copy of MP2, charges SU once
the reference runs and turns MSI off, and CSU (0.8 pF) keeps MSI on for about 0.4 us after that.
While EN is low, MSR holds SU at VSS and MSE cuts the injector off.

Three nfet_01v8 of 0.42 / 16 um in series (MSL1 to MSL3), gated by ENP, pull SU towards VSS whenever
the reference is off. They draw 0.6 to 2.4 uA over the locked corners and the crossings (ngspice on
the stack alone, run by hand), against the 7.6 to 16 uA that MSC gives at the operating point (a quarter of MN1's current in the
startup bench on the schematic, run by hand at the same corners), so
SU sits within 23 mV of VDD at the locked corners while the reference runs (28 mV at the
ff_cold_highres crossing, on the schematic). Without them SU stayed charged through a
supply interruption with EN tied to the supply, and at ss_cold the bias did not restart (doc/failures.md,
Bias restart after a short supply interruption).

The dip bench ramps the supply from zero and then interrupts it five times, for 1 us, 20 us at
0.2 V, 20 us, 300 us and 1 ms, with 100 ns edges and EN tied to the supply. After each return it
times how long every bias line and branch current takes to come back within 2 % of its level before
the first interruption. From `signoff run signoff/balun_lna.toml` on commit e8a7e45 (extracted core
and bias):

| Corner | Start-up after the ramp or EN (us) | Longest restart (us) | Interruption | VDD less SU, nominal and 30 samples (mV) |
|---|---|---|---|---|
| tt | 5.95 | 6.58 | 1 ms | 12.8 to 13.5 |
| ss_hot | 6.87 | 8.51 | 1 ms | 7.2 to 7.5 |
| ss_cold | 7.46 | 8.92 | 1 ms | 11.6 to 12.4 |
| ff_cold | 4.94 | 4.65 | 1 ms | 21.9 to 23.2 |
| ff_hot | 4.16 | 4.92 | 1 ms | 7.8 to 8.1 |

The longest restart follows the 1 ms interruption at every corner, after which the lines have
nearly discharged and the supply returns in 100 ns. The restart limit is the start-up row's 20 us (project row
startup_dip), and SU is held within 0.1 V of VDD in every mismatch sample (project row
startup_idle). Outside CI, the dip deck on the extracted circuit at the three crossings of
signoff/crossings.toml read at most 8.09 us (ff_cold_highres), and 30 interruptions on the schematic
(0.2 us to 1 ms, down to 0, 0.2, 0.5, 0.8 and 1.1 V, one at a time, timed on the supply current
alone) read at most 7.7 us at the five locked corners and the crossings.

## Layout

bias_gm is drawn by layout/bias_gm.tcl with the helpers of the core's script. Kit devices from
Magic's generators stand in rows, every terminal ends on an m2 track, and m3 drops take it to m2
buses in the channels between rows. A net with buses in more than one channel gets one m3 link in
the left margin. The VDD and VSS trunks run up the left edge, where the signal ports are labels on
the ends of their buses and VDD and VSS are labelled on the trunks.

Every matched device is drawn as equal units, each a kit device with its own guard ring, with
dummies at the row ends. Each row of PMOS units has one n-well drawn over it, so that the units
stand at the 0.8 um that the implants need rather than the 1.8 um between separate wells. The NMOS
devices at the ends of PMOS rows have their rings on a strip of their own, dropped to VSS. RRCP is
drawn as its eight series segments in two rows of four beside the top mirror row, the upper row
folded back over the lower one, so that it stands no taller than two mirror units.

The floorplan, from the bottom:

| Rows | Contents |
|---|---|
| 1, 2 | reference pair, with R_REF to the right of row 1 |
| 3 | PMOS pair array, then MI1P, MI2P, MSE, MSI, MUP1, MUP2, MI1N, MI2N, MSR, MDN1 and MDN2, with MSL3, MSL2 and MSL1 above them |
| 4 to 8 | trim mirror, with MSB, MS0 and MS1 at the right end of row 8 |
| 9 to 12 | output mirror, with CSU beside row 9 and MDCG, MDAMP, MDCP, MDCN, MRCP, RRCP, MRCN and RRCN beside row 12 |
| top | CCG, CAMP, CCP and CCN, one column of three 30 x 30 um MIM units each |

The matched groups:

| Group | Unit | Arrangement |
|---|---|---|
| MN1, MN2 | nfet_01v8_lvt 8 / 1 um in four 2 um fingers | two rows of B B A B B B B A B B (A is MN1) between dummies, 4 and 16 units |
| MP1, MP2, MP3, MSC | pfet_01v8 20 / 4 um | one row of dummy, MP3, A B B A A B B A, MSC, dummy (A is MP1) |
| MPD and its legs | pfet_01v8 40 / 1 um in two 20 um fingers | four rows of 21 between dummies, point symmetric about the array's centre, MPD in column 6 of rows 9 and 11 and column 16 of rows 10 and 12, counted without the dummies |
| MNM, MLB, ML0, ML1 | nfet_01v8 1 / 4 um | five rows of 17 between dummies, point symmetric about the centre unit (an MNM), three pairs of filler dummies at row ends |
| R_REF | res_high_po 5.73 x 4.93 um, the loads' width and orientation | one row of RREF to RREF4 between two dummies, ends joined in turn on m2 |
| RRCP | res_high_po 1.41 x 11.89 um | eight segments in two rows of four, ends joined in turn on m2 |

The channels inside each array hold equal sets of buses, so the rows stand symmetric as well, and
every device of a group has its centroid at the group's centre. A copy of the script that printed
each device's mean unit position (run by hand on the first drawing, commit 61fa86e, not part of the
build) gave (47.30, 14.81) um for MN1
and MN2, (56.68, 175.69) um for MPD and all five legs, and (63.88, 84.69) um for the four trim
devices. MP1 and MP2 share (42.08, 50.34) um.

The cell is 159.02 x 352.99 um (56,132 um2, against 41,771 um2 for lna_core), and its box runs from
(-5.00, 0.75) to (154.02, 353.74) um in its own coordinates. The RRCP segments added 6,712 um2 to
the first drawing, which had RRCP in two 0.35 um halves. The centre of the R_REF row is at
(114.38, 9.61) um, 114.78 um from the origin and 119.38 um from the left edge with the ports.

The pull-down stack stands above the logic devices of row 3, in the height of the pair units,
with its two inner nets (SL1, SL2) joined on m2 between neighbouring devices, so it took no area.

`make layout` draws it with no error in Magic's DRC. `signoff run signoff/bias_gm.toml` on the
design of commit e8a7e45 passes the kit's DRC deck and Magic's full rules, matches 57 devices and
10 ports in LVS, extracts 5,413 fF of wiring, and catches the planted fault
tests/faults/mirror_leg_layout.patch in LVS. Its start-up row on the extracted bias, with the core's
leaves and wire loads, reads (6db30ad, before the pull-down stack, in brackets):

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Start-up (us, at most 20) | 5.73 (5.68) | 6.67 (6.61) | 7.23 (7.16) | 4.72 (4.69) | 4.05 (3.98) |

## What the two layouts cannot show

R_REF in bias_gm and the loads in lna_core are matched in width, orientation and unit, but they lie
in two cells, and the kit's models hold no gradient across a die, so no run of this project shows
how far apart they drift. The top cell is not drawn yet. With bias_gm placed to the left of
lna_core, bottom edges aligned and 10 um apart, which is the placement that the estimated 30 fF
bias routes of spice/balun_lna_wires.spice assume, the centre of the R_REF row (114.4, 9.6 um in
bias_gm) lies 77.7 um to the left of and 87.5 um below the centre of the load row (23.1, 97.1 um in
lna_core), 117 um away.

A gradient of sheet resistance therefore moves R_REF against the loads by about 0.12 % for each
% per mm. Hand runs of the noise, ac and margins benches at ss_hot with R_REF 2 % up and down
(outside CI, bias_gm schematic of commit 8c4ec41, extracted core), and the ac bench at ff_hot with
1.2 % less R_REF, give these sensitivities to R_REF against the loads:

| Figure | Change per % of R_REF | Margin now | R_REF stray that uses it |
|---|---|---|---|
| NF at ss_hot | +0.044 dB | 0.036 dB | +0.8 % |
| Imbalance at ss_hot | +0.022 dB | 0.019 dB | +0.9 % |
| Imbalance at ff_hot | -0.032 dB | 0.016 dB | -0.5 % |
| Gain at ss_hot | -0.09 dB | 7.3 dB | none that matters |
| Saturation margin at ss_hot | -1.9 mV | 31 mV | none that matters |

A gradient of 4 to 7 % per mm across the 117 um would use the NF or balance margin of one hot
corner. The top cell should therefore bring R_REF close to the load row, and the margins above are
the whole budget for that gradient.

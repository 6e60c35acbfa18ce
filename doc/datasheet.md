# pepbalun-lna datasheet

pepbalun-lna is an inductorless single-to-differential balun-LNA for the RF input of a terrestrial
and cable digital-TV tuner, 48 to 864 MHz, on SKY130 1.8 V devices. A common-gate input stage
(M_CG), whose gm is boosted by a local inverting amplifier, sets the 50 ohm match. A common-source
stage (M_CS) with a bleeding transistor and bleed resistor cancels the noise of M_CG at the
differential output, and both outputs drive cascoded res_high_po loads of one width and different
lengths. A constant-gm
reference with start-up biases every stage, so every gain goes as R_L / R_REF. EN and TRIM are
static pins decoded by transistors in bias_gm, and there is no clocked logic, so the IP has no RTL,
no digital flow and no logic fault.

The core (lna_core: cg_boost, cs_bleed and cascode_load) and the bias (bias_gm) are drawn in Magic,
each DRC clean and LVS matched, 41,771 um2 and 56,132 um2. Every figure below simulates both blocks
from their extractions (capacitance only), joined by estimated routes until the top cell is drawn.
Such a figure is tagged "extracted".

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_IN | input | DC 0.28 V at tt, 0.20 V at ss_cold to 0.36 V at ff_hot | single-ended RF from a 50 ohm source through an off-chip DC block (1 nF on the testbench) |
| OUT_P | output | DC 1.47 V at tt, 1.20 V at ff_hot | non-inverting RF output, to the passive mixer through its coupling capacitor |
| OUT_N | output | DC 1.15 V at tt, 0.77 V at ff_hot | inverting RF output, as OUT_P |
| EN | input | CMOS, 0 or VDD | enable, active high; low turns every branch off |
| TRIM0, TRIM1 | input | CMOS, 0 or VDD | static bias trim, binary, code 2 (TRIM1 high, TRIM0 low) nominal |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | supply | 0 V | ground and substrate |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Source | 50 ohm, 1 nF off-chip DC block |
| Load on each output | passive-mixer switch pair behind 2 pF (one switch on), 2 kohm and 50 fF to 0.6 V; the balance holds for this load only (below) |
| Pin | ESD diodes and 0.1 pF of pad metal |
| Trim code | 2; code 3 raises the gain at 400 MHz by 0.45 dB and code 0 lowers it by 1.04 dB at tt (model bench, extracted) |

The five corners of sign-off are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, resistors and capacitors
high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.62 V, 125 C, low).
Mismatch rows take 30 fixed-seed samples at each corner.

## Results

Every figure is from `signoff run signoff/balun_lna.toml` at the bench and corner named, on commit
e8a7e45, which added the start-up pull-down of bias_gm. The drawn bias alone is from
`signoff run signoff/bias_gm.toml` on the same design and the drawn core alone from
signoff/lna_core.toml at 6db30ad. The figures without mismatch read as on commit 0d990e6, except
the start-up rows and the IIP3 agreement, and the mismatch rows read a new set of draws
(doc/mismatch.md). The source tag says what was simulated: "extracted" is the Magic extraction of lna_core
and of bias_gm, and "model" is the Verilog-A model with its card from the model bench at that corner.

| Figure | Limit | Typical (tt) | Worst | Tag | Bench, corner of the worst |
|---|---|---|---|---|---|
| Differential gain from RF_IN, least in band | at least 13 dB | 21.12 dB | 19.83 dB | extracted | ac, ss_cold |
| Gain distance from typical | at most 1.5 dB | 0 dB | 1.29 dB | extracted | flat, ss_cold |
| S11, largest in band | at most -9 dB | -11.89 dB | -10.23 dB | extracted | sp, ss_hot |
| S11, stretch | at most -10 dB | -11.89 dB | -10.23 dB | extracted | sp, ss_hot |
| NF, largest in band, 290 K source | at most 5.5 dB | 4.38 dB | 5.46 dB | extracted | noise, ss_hot |
| Imbalance, 30 mismatch samples | at most 1 dB | 0.65 dB | 0.83 dB | extracted | ac, ss_cold sample 23 |
| Phase error, 30 mismatch samples | at most 5 deg | 1.63 deg | 3.49 deg | extracted | ac, ff_hot sample 15 |
| Rollet K, 1 MHz to 10 GHz | above 1 | 139 | 80 | extracted | sp, ff_hot |
| abs(delta), 1 MHz to 10 GHz | below 1 | 0.740 | 0.740 | extracted | sp, tt |
| Boost loop, least abs(1 + T) | at least 0.77 | 0.972 | 0.972 | extracted | loop, ff_cold |
| Supply power, no signal | at most 14 mW | 13.27 mW | (tt only) | extracted | tran, tt |
| Transient gain at 400 MHz after a ramp from zero | at least 13 dB | 22.29 dB | 21.36 dB | extracted | tran, ss_cold |
| Start-up settling | at most 20 us | 5.95 us | 7.46 us | extracted | startup, ss_cold |
| Restart after five supply interruptions, EN tied to the supply | at most 20 us | 6.58 us | 8.92 us | extracted | dip, ss_cold |
| Start-up injector held off, VDD less SU, 30 mismatch samples | at most 0.1 V | 0.0135 V | 0.0232 V | extracted | margins, ff_cold sample 23 |
| Supply current with EN low | at most 50 uA | 0.005 uA | 0.19 uA | extracted | startup, ff_hot |
| Model against transistors, gain at 400 MHz | at most 0.5 dB | 0.10 dB | 0.26 dB | model and extracted | model, ss_cold |
| IIP3, 400 and 410 MHz (stretch) | at least -10 dBm | +1.7 dBm | -4.2 dBm | model | model at 84b2501, ff_hot |
| Model IIP3 against the transistors', mixer loads, at tt | at most 1 dB | 0.80 dB | (tt only) | model and extracted | iip3_agree, tt |
| Model gain, least in band | at least 13 dB | 21.52 dB | 20.43 dB | model | model, ss_cold |
| Model NF, largest in band | at most 5.5 dB | 4.27 dB | 5.60 dB, not met | model | model, ss_hot |
| Model S11, largest in band | at most -9 dB | -12.02 dB | -10.24 dB | model | model, ss_hot |
| Gain of the drawn core alone | at least 13 dB | 21.52 dB | 20.31 dB | extracted core, bias schematic | core (signoff/lna_core.toml), ss_cold |
| Start-up of the drawn bias alone | at most 20 us | 5.73 us | 7.23 us | extracted bias, core schematic | startup (signoff/bias_gm.toml), ss_cold |

The project's own budgets are met: the imbalance without mismatch reads 0.28 dB at ff_hot against
0.3 dB and the phase error 2.82 deg at ff_hot against 3 deg (ac bench), the least saturation margin
is 0.117 V at ss_cold against 0.1 V and 0.095 V over 30 mismatch samples against 0.05 V, and the
spread of the RF_IN level over 30 samples is 3.3 % at ss_cold against 5 % (margins bench). The
project's aims with margin are not: NF 5.46 dB against 5.2 dB and S11 -10.23 dB against -10.5 dB.
Nor are the load rows: R_LN carries 2.28 to 2.53 times the current of R_LP over the five corners,
against 0.95 to 1.05, and R_LP is 26.7 % longer than R_LN (loads bench,
extracted, the signoff run of balun_lna in the clean CI run of commit 065e648; Loads and bleed ratio, below).

NF is met at every corner, by 0.04 dB at ss_hot. At ss_hot and 864 MHz the per-device budget
(`make noise-budget CORNER=ss_hot`, extracted core and bias) gives M_CS 0.79 of F, M_B 0.41, the
residue of M_CG 0.41, the loads 0.37 and R_K 0.13, with F - 1 = 2.52. The model reads 0.14 dB more
there, so its NF row stands in signoff/pending.

The balance and NF at the hot corners depend on R_REF against the loads, which lie in different
cells. doc/bias.md gives the sensitivities and the placement that the estimated routes assume: a
gradient of 4 to 7 % per mm of sheet resistance across the 117 um between them would take the
margin of one of these rows.

The loads are units of one width and different lengths (R_LP 1.27 times R_LN in length, 1.22 in
resistance with the heads), so the balance holds for the mixer load above only. With the outputs
unloaded the imbalance read 0.67 dB at ss_hot and 1.04 dB at the ff_cold_highres crossing, against
0.30 and 0.50 dB with the mixer load (ac decks with the fixture changed, outside CI, on the design
before the bias was drawn).

### Supply power

| Part | Power at tt |
|---|---|
| Committed design before these changes | 11.23 mW |
| Second change of the core (M_CS at 1.5 times the reference density, sized on the schematic estimate) | +1.26 mW |
| Matched reference and trim mirror output (four times its current) | +0.2 mW |
| Core current that the longer reference pair adds at tt against the pair at the core's L | +0.3 mW |
| R_REF units shortened for NF at ss_hot | +0.19 mW |
| Total at commit cd58b7e, tran bench after start-up | 13.19 mW |
| Drawn bias: R_REF in the loads' units at 4.93 um, RRCP segments, PMOS fingers as drawn | +0.08 mW |
| Total, tran bench after start-up | 13.27 mW |

The totals are the tran bench of the signoff runs of commit cd58b7e and of commit 0d990e6, and the
first row that of the design before both. The core change is the tran bench on its schematic
estimate at tt (doc/noise.md), the reference is its added branch currents at 1.8 V, the R_REF step
is the supply current of the ac bench before and after it, and the tracking row is what remains.
The power row is judged at nominal only. The worst of the 30 mismatch samples at tt draws 7.63 mA,
13.74 mW (supply current of the ac bench in the same signoff run), inside the 14 mW limit by little,
so the power has almost no room left for mismatch.

## Behavioural model

model/balun_lna.va is one Verilog-A module with the pins of balun_lna, compiled by OpenVAF
(`make model`). It holds:

- the input admittance G_M + j w C_IN about the RF_IN level, with second- and third-order terms
  G2_IN and G3_IN, high-passed at 100 kHz so that the pin keeps one operating point, and the
  input-node noise of the sink. The terms are the distortion current of M_CG, so they act on the
  input behind the CG path's lag, and a term GUW_IN in that input and the OUT_P swing carries the
  part of M_CG's current that the OUT_P swing makes through the cascode;
- the CG path as a current G_CG v + G2_CG v^2 + G3_CG v^3 into OUT_P, behind a one-pole lag TAU_CG,
  with its white noise current S_CG flowing from OUT_P to RF_IN, as the channel noise of M_CG does,
  so that the CS path sees it at the pin and cancels it;
- the CS path as G_CS v + G2_CS v^2 + G3_CS v^3 out of OUT_N behind TAU_CS, with white noise S_CS
  at OUT_N;
- at each output, a current in the output swing w and its path's input u (w^2, w^3, u w, u^2 w and
  u w^2, parameters GW2_P to GUWW_N), for the cascode and the load, whose drains the outputs move;
- each load as R and C with its own white noise current;
- limits that make the model compress as the transistors do: each polynomial stops at its turning
  point, and each branch current stays between cut-off and the current that pulls its output down
  to the cascode knee V_KNEE_P or V_KNEE_N;
- the supply current, EN as a static switch, and TRIM as a relative step of both paths.

The model bench (`model` in signoff/balun_lna.toml) makes its own runs at each corner:

1. The whole circuit on the extracted core gives the operating point, the supply current with EN
   high and low, and the differential gain at 400 MHz at trim codes 2, 3 and 0.
2. cg_boost, cs_bleed and cascode_load run alone at that operating point. Their internal nodes are
   not reachable in a flat extraction, so these are the leaf schematics, with every extracted
   capacitor of lna_core added to the leaf that holds its nets. They give the short-circuit path
   transconductances, the output admittances of the input blocks and the input admittances of the
   cascodes (each path divides its current into its cascode), the noise currents from .noise at
   400 MHz, and the nonlinear terms from DC sweeps in which the bias lines of the AC-coupled gates
   move with the input. Each input block drives cascode_load, whose output is swept as well, and a
   fifth-order fit of the current sunk at that output in the input and the output swing gives the
   path's second- and third-order terms and its swing terms. The surface is read at the DC input
   that sinks as much at the output as the RF input does, so a term in u^j w^k scales with the j-th
   power of the ratio of the path's RF and DC transconductances to its output. The input terms come
   from the current at RF_IN on the same surface, scaled as the CG drain current is, which a second
   copy of the block with its output held gives at DC.
   A DC sweep of cascode_load with each branch at its quiescent current gives the knees, where the
   cascode's source starts to follow its drain.
3. The card is written, and the model runs the ac, noise and sp benches with the same fixtures,
   and a two-tone test at 400 and 410 MHz at -35, -30 and -25 dBm per tone. IIP3 is the crossing of
   the slope-1 and slope-3 lines, and the bench refuses slopes further than 0.1 and 0.3 from them.
   A refused fit leaves only iip3 unprinted, so its stretch row reads not measured at that corner
   while the other model rows keep their figures.

| Corner | Gain at 400 MHz, transistors | Model | Error | NF, transistors | Model NF | S11, transistors | Model S11 | Model IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 22.30 dB | 22.40 dB | 0.10 dB | 4.38 dB | 4.27 dB | -11.89 dB | -12.02 dB | +1.7 dBm |
| ss_hot | 21.94 dB | 22.10 dB | 0.16 dB | 5.46 dB | 5.60 dB | -10.23 dB | -10.24 dB | -3.5 dBm |
| ss_cold | 21.36 dB | 21.62 dB | 0.26 dB | 3.95 dB | 3.79 dB | -10.50 dB | -10.66 dB | +0.7 dBm |
| ff_cold | 22.60 dB | 22.58 dB | 0.02 dB | 3.48 dB | 3.32 dB | -12.60 dB | -12.84 dB | +2.1 dBm |
| ff_hot | 21.70 dB | 21.65 dB | 0.05 dB | 5.11 dB | 5.23 dB | -11.78 dB | -11.71 dB | -4.2 dBm |

The gain, NF and S11 columns are from the model, noise and sp benches of the signoff run at commit
0d990e6, largest in band for NF and S11. The model IIP3 column is from `signoff sim
signoff/balun_lna.toml model --corner CORNER` on commit 84b2501, which changed only the model's
nonlinear terms. The
two-tone test leaves out the pad and mixer fixtures and uses a 1 uF DC block, because their
transient floor would otherwise sit above the IM3 of the lower levels (doc/failures.md).

The model's IIP3 comes mostly from its second-order terms. The second-order current of the input,
flowing into the source, puts the difference and sum frequencies on the pin, and the paths' own
second-order terms mix them back onto 390 and 420 MHz. `make records` (not part of CI) repeats the
two-tone test on the transistors at every corner, the extracted core and bias
driven as the model is, with the mixer loads and with open outputs, and adds a one-tone
compression sweep of both (doc/records.md).

From the `make records` run of doc/records.md (netlists of commit 7801348, 18.3 min, with 94
transistor decks taken from the run on commit 09d461f, whose extracted circuits are the same), at
400 and 410 MHz with the mixer loads on the outputs. The transistors and the model are fitted on
the same three levels, the highest set where both IM3 slopes are within 0.1 of 3, at the
transistors' tolerances, and the transistors' step is halved once:

| Corner | Levels per tone | IIP3, extracted | IIP3, model | Model less extracted | P1dB at 400 MHz, extracted | P1dB, model |
|---|---|---|---|---|---|---|
| tt | -45 / -40 / -35 dBm | +2.92 dBm | +3.69 dBm | +0.76 dB | -11.0 dBm | -11.4 dBm |
| ss_hot | -45 / -40 / -35 dBm | +2.30 dBm | +1.49 dBm | -0.81 dB | -12.9 dBm | -15.1 dBm |
| ss_cold | -45 / -40 / -35 dBm | -2.07 dBm | -2.11 dBm | -0.05 dB | -9.6 dBm | -10.0 dBm |
| ff_cold | -40 / -35 / -30 dBm | +2.83 dBm | +1.98 dBm | -0.86 dB | -10.4 dBm | -9.7 dBm |
| ff_hot | -45 / -40 / -35 dBm | -1.77 dBm | -1.78 dBm | -0.00 dB | -12.8 dBm | -13.8 dBm |

With open outputs, as the model bench runs the model, the differences are +0.45, -0.48, +0.33,
-0.56 and -0.24 dB in the same order (doc/records.md). The model's own slope is refused at -35 to
-25 dBm per tone with the mixer loads at ss_hot, ss_cold, ff_cold and ff_hot (3.40, 3.29, 3.12 and
2.89), which is why the comparison is made lower there. The model's P1dB is 2.2 dB low at ss_hot and
within 1 dB elsewhere.

The iip3_agree bench runs the two-tone of the model and of the transistors side by side in one
command, with the mixer loads, at -45, -40 and -35 dBm per tone, ten times tighter in reltol than
the model bench, and its row asks for 1 dB at tt. In the clean CI runs of commits 8e9e847 and b9a7f12, whose
extraction of bias_gm carries the labels of its two resistor chains, the tt transistors read
+2.92 dBm with a slope of 3.07 against +3.69 dBm for the model, 0.76 dB, and the row is met; the
records above read the same figures. The same circuit before the labels read a slope of 3.13 and
+3.04 dBm, and as one deck of three levels 3.13 as well, so the transistors' slope at tt sits within
the numerical spread of a few hundredths of the 0.1 limit (doc/failures.md). On commit e8a7e45,
with the start-up pull-down in bias_gm, the transistors read +2.89 dBm with a slope of 3.06 and the
row 0.80 dB.

The output IM3 is a near cancellation. At tt and -35 dBm per tone (transistors, mixer loads, in dB
re 1 V at the differential output), the IM3 on the pin carried by both paths gives -87.0 dB, the
CG path's own IM3 -85.5 dB nearly opposite to it, and the CS path's own IM3 -108.8 dB, which
leaves -98.2 dB. The CS path's own IM3 is itself the difference of its cubic (-96.4 dB) and of its
second-order term mixing the pin's difference and sum products (-93.9 dB). The model before
0bbc90d took its curvature with the drains and outputs held, which made the CS cubic 16 times too
small, so its CS path gave -85 dB of its own and the output IM3 was 3.6 dB too strong. At ss_hot
and ff_cold the model's input still makes its difference and sum products about 0.8 dB too strong
(doc/failures.md).

The model's IIP3 with the mixer loads is within 1 dB of the transistors' at every corner (table
above). At ff_hot the transistors' IM3 departs from the 3:1 slope from -40 dBm per tone up. The
bleeders MBLD1 and MBLD2 set that departure: with them made linear at their operating point, every
three-level set from -45 to -20 dBm is within 0.1 of the slope, and as drawn only the lowest is
(doc/records.md, `benches/im3_swap.py ff_hot MBLD`). Their drains carry only R_BLD, so the mixer
loads lower the IM3 of the rest of the circuit and leave the bleeders' term, which is nearly
opposite in phase and grows more slowly than the cube. The model compresses at every corner through
its branch limits, and its P1dB against the transistors' is in doc/records.md.

## Plots

doc/plots.py draws the plots from the same `signoff run` (`make plots`):

- doc/gain_nf_s11.png: gain, NF and S11 over frequency at the five corners, extracted core;
- doc/balance_hist.png: imbalance and phase error of the 30 mismatch samples at each corner,
  extracted core;
- layout/lna_core.png and layout/bias_gm.png: the drawn core and bias (`make layout/lna_core.png
  layout/bias_gm.png`).

![Gain, NF and S11 at the five corners](gain_nf_s11.png)

![Imbalance and phase over mismatch](balance_hist.png)

## Characterization

| Figure | Command |
|---|---|
| Every row and both circuit faults | `signoff run signoff/balun_lna.toml` |
| DRC, LVS, the core's gain and the layout fault | `signoff run signoff/lna_core.toml` |
| Short benches at the crossings of the ranges | `signoff run signoff/crossings.toml` (doc/crossings.md) |
| One bench at one corner | `signoff sim signoff/balun_lna.toml BENCH --corner CORNER --samples 0` |
| Every bench at tt, as a table | `make run` |
| Model card and model figures at one corner | `signoff sim signoff/balun_lna.toml model --corner CORNER --samples 0`, card in the run folder as balun_lna.card |
| IIP3 over the band, 1 dB compression, IIP3 at every corner | `make records` (model and transistors, not in CI; doc/records.md) |
| Per-device noise budget at 400 and 864 MHz | `make noise-budget CORNER=CORNER` (not in CI; doc/noise.md) |
| Capacitance at RF_IN and at X, part by part | `signoff sim signoff/balun_lna.toml node_cap --corner CORNER --samples 0` (not in CI; doc/noise.md) |
| A bench on a resized schematic with the drawn wiring | `make wired BENCH=BENCH CORNER=CORNER` (not in CI; doc/noise.md) |
| DRC, LVS, the start-up row and the layout fault of the drawn bias | `signoff run signoff/bias_gm.toml` |
| Mismatch sensitivity per device | `make sensitivity` (doc/mismatch.md) |
| Plots | `make plots` |

Two circuit faults and two layout faults are planted in CI. VCAS_P replica resistor segments drawn
short (tests/faults/cascode_bias_short.patch) are caught by the saturation row. Bleeders sized for N = 4
in the cs_bleed schematic (tests/faults/bleed_ratio_model.patch) are caught by the model's agreement
row. In the signoff run of this datasheet they move the model's gain 0.63 to 1.02 dB from the
drawn core's at every corner. A cascode drawn
at L = 0.15 um (tests/faults/cascode_length_layout.patch) and a mirror unit of the IB_CS leg drawn
into the VCAS_N leg (tests/faults/mirror_leg_layout.patch) are caught by LVS.

## Changes from the published 2.8 V form

The core keeps the topology of "Wideband Balun-LNA Employing gm-Boosting Feedback Technique and
CBLD Circuit for Digital Televisions Tuner Application" (Section III). It has a CG input with boosted
gm, a CS stage with a bleeding transistor and bleed resistor, and equal cascoded loads on both
outputs. That paper's design point (Section IV and Table I) is a 2.8 V supply with 3 kohm loads
carrying 0.9 mA each, N = 5 and 2.5 mW. Taken as printed, the point does not fit its own supply,
because 0.9 mA in 3 kohm drops 2.7 V, and 2.5 mW at 2.8 V is 0.89 mA for the whole LNA. We kept the
topology and the bleed rule R_BLD = R_L / (N - 1), and sized the rest for a 1.62 V minimum supply.

| Quantity | Published form | This design |
|---|---|---|
| Supply | 2.8 V | 1.8 V nominal, 1.62 V minimum |
| Loads (R_LP, R_LN here) | 3 kohm, equal | res_high_po 5.73 um wide, R_LN 6.14 um and R_LP 7.78 um long (1.22 times R_LN with the heads) |
| Bleed ratio N | 5 | 3 |
| R_BLD | R_L / (N - 1) = 750 ohm | two R_LN units, each under its own M_BLD (36/0.25 um) |
| DC current in the loads | 0.9 mA in each | 1.54 mA in R_LN (I_CS / 3), 0.64 mA in R_LP (4) |
| M_CS current | not given | 4.4 mA (1) |
| CG and CS transconductance | 12 mS each | G_M 17.7 mS, G_CS 18.7 mS before the second change of the core (2) |
| gm boost of the CG input | CS gain fed back, 1 + gmCS RCS in its Eq. (4) | separate degenerated CS amplifier M_AMP, A = 0.59 (3) |

(1) Schematic at tt, from the noise note (Second change: a faster M_CS, a lighter G_M and unequal
loads). The M_CS current was not reread on the extracted core for this datasheet. (2) Terms
bench at tt on the schematic, from doc/bias.md, not rerun. (3) doc/bias.md, at tt. (4) loads
bench at tt, extracted core and bias, in the signoff run of the clean CI run of 065e648; 2.28 to 2.53 times over the five corners.

The gain now comes from gm rather than from load resistance. Every device whose gm enters the
balance (M_CS, M_CG, M_AMP and the reference pair) is nfet_01v8_lvt, for its lower flicker noise,
and takes its current from the constant-gm reference, so that their gm track over the corners.
M_CG is at L = 0.25 um. M_CS and its replica are at 0.22 um and 1.5 times the density of M_CG, and
M_AMP at twice that density, for less capacitance on the input node. The reference pair is at
L = 1 um for matching (doc/bias.md, doc/failures.md).

### Headroom at 1.62 V

The figures below are from the margins bench of the signoff run of balun_lna at commit 0d990e6, on
the extracted core and the extracted bias. RF_IN, D_CG, X and the margins are printed by the bench.
OUT_P, OUT_N, VCAS_P and VCAS_N come from the deck that the bench leaves, rerun by hand with
signoff's ngspice settings and those signals printed at the end of the same 8 us transient, and the
supply current is that of the ac bench in the same run. The three 1.62 V corners are ss_cold
(-40 C, high resistors), ss_hot (125 C, high resistors) and ff_hot (125 C, low resistors), and tt is
given for reference.

| Level | tt, 1.8 V | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RF_IN | 0.280 V | 0.200 V | 0.335 V | 0.358 V |
| D_CG | 0.535 V | 0.386 V | 0.604 V | 0.655 V |
| X | 0.278 V | 0.219 V | 0.302 V | 0.310 V |
| OUT_P | 1.473 V | 1.388 V | 1.228 V | 1.202 V |
| OUT_N | 1.152 V | 1.186 V | 0.807 V | 0.774 V |
| VCAS_P | 1.198 V | 1.110 V | 1.307 V | 1.265 V |
| VCAS_N | 1.152 V | 1.061 V | 1.239 V | 1.253 V |
| Supply current | 7.37 mA | 4.56 mA | 7.63 mA | 10.62 mA |

The margins below are the least over the fingers of each device, grouped by their nets in the
extraction.

| Margin above saturation (V_DS - V_DSAT) | tt, 1.8 V | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M_CG | 0.154 V | 0.117 V | 0.131 V | 0.147 V |
| MA | 0.839 V | 0.937 V | 0.486 V | 0.395 V |
| M_CS | 0.164 V | 0.144 V | 0.146 V | 0.133 V |
| MB and each M_BLD | 0.672 V | 0.837 V | 0.215 V | 0.148 V |
| M_AMP | 0.278 V | 0.190 V | 0.252 V | 0.340 V |
| VCAS_P source leg (bias_gm) | 0.504 V | 0.438 V | 0.195 V | 0.223 V |
| VCAS_N source leg (bias_gm) | 0.550 V | 0.488 V | 0.263 V | 0.234 V |
| IB_CG leg (bias_gm) | 0.729 V | 0.627 V | 0.476 V | 0.468 V |
| Least, sat_margin_v | 0.154 V | 0.117 V | 0.131 V | 0.133 V |

In the CG stack the limit is at the bottom.

- R_K places RF_IN at 0.20 to 0.36 V, and the VCAS_P replica places D_CG 0.19 to 0.30 V above it.
  M_CG has the least margin at ss_cold, 0.117 V.
- Above D_CG there is room. MA keeps at least 0.39 V.
- D_CG is not raised into that room, because VCAS_P sits a V_GS of MA above it, and the PMOS leg
  that sources VCAS_P is down to 0.195 V at ss_hot. MA is 100 um wide to keep that V_GS small at
  125 C.

The CS stack is the one that fills the supply.

- The VCAS_N replica holds X at 0.22 to 0.31 V, and M_CS keeps at least 0.133 V.
- The constant-gm currents rise when hot, and R_LN drops about 0.85 V of the 1.62 V at ff_hot,
  which leaves MB with 0.148 V. R_LN is the longest unit that keeps MB 0.1 V in saturation at the
  ss_hot_lowres crossing, because the drain voltage of MB sets its noise (doc/noise.md).
- Each M_BLD with its R_BLD unit is a copy of the MB and R_LN branch, so the bleed node sits at the
  OUT_N level and M_BLD has the margin of MB. The split holds only while M_B and the bleeders share
  density and drain voltage, so R_BLD stays equal to R_LN (doc/failures.md).

### Loads and bleed ratio

- The loads are a few hundred ohm because R_LN already takes about 0.8 V at the hot corners. A
  3 kohm load would leave the CS stack no useful current at 1.62 V.
- N = 3 in place of 5. Because the bleed costs no headroom, N is set by noise and power. With
  N = 4, G_CS sat near 14 mS at tt where cancellation wants about 21 mS, and N = 2 with 300 ohm
  loads gave NF of 5.77 to 5.93 dB at the hot corners (doc/failures.md).
- The two outputs do not carry the same DC current, unlike the published form. R_LP carries the CG
  current, which is a I_L / (1 + A + gmb/gm) for balance (a is the coupling ratio of C_C), and
  G_M sits under 1/Rs, so that the source is loaded less, and R_LP is longer than R_LN so that
  G_M R_LP equals G_CS R_LN. OUT_P sits 0.20 to 0.43 V above OUT_N. The balance therefore holds for
  the mixer load of the operating conditions only (Results).
- This departs from the specification's block list, which has the bleed set so that the CS load
  current equals the CG current into matched loads. The project rows load_currents and load_sizes
  hold that and stand open. Equal currents make the CG branch carry the CS load current, and the
  sink R_K then loads the input with about twice its present conductance, because the CG source
  cannot rise at 1.62 V. Three sized attempts read 5.65 to 6.04 dB of NF at ss_hot on the
  schematic with estimated wiring, against 5.21 dB for this design on the same estimate
  (doc/failures.md, Equal load currents and equal loads).

### Added bias

The published form shows no bias circuit. bias_gm and the replicas in the core were added so that
every gain goes as R_L / R_REF and tracks over the corners.

- A beta-multiplier constant-gm reference, MN1 (32/1 um) and MN2 (128/1 um, K = 4) in lvt, with
  R_REF as four series res_high_po units of the loads' width and orientation (5.73 x 4.93 um) and
  80/4 um PMOS mirrors. I_REF is 45 uA at tt, and the spread of the RF_IN level over 30 mismatch
  samples is 2.1 to 3.3 % over the corners (signoff run of commit e8a7e45; 1.7 to 2.9 % with the
  draws before the start-up pull-down, doc/bias.md). The reference pair is common-centroid, and the mirror and
  trim legs are interdigitated with their references (layout/bias_gm.tcl).
- A trim mirror on TRIM[1:0] in binary steps of about 7 %, with code 2 nominal. Its 40/1 um PMOS
  legs, mirrored from four units, feed IB_CS (40 legs), IB_AMP (20), IB_CG (10), VCAS_N (8) and
  VCAS_P (2). The legs are wide
  so that the VCAS_P leg keeps 0.1 V of margin at 125 C.
- Replicas in the core at the density of their devices. MREP (47/0.22 um, M_CS / 11.7) is split on
  both sides of M_CS, MCGR (20/0.25 um) sits over RKR so that its source is at the RF_IN level, and
  MAMPR (20/0.25 um) sits over RSR.
- Cascode bias lines. VCAS_P comes from MRCP (5.7/0.15 um, at the MA density) over eight
  1.41 x 11.89 um res_high_po segments, which track R_REF within 0.6 % over the corners, and VCAS_N from MRCN (2/0.25 um, at the MB density) over a 0.69 x 5 um res_high_po.
  IB_CG, IB_AMP, VCAS_P and VCAS_N are each decoupled by three 30 x 30 um MIM units.
- Start-up and enable. While EN is low, VBP and VBT are pulled to VDD, VBN, IB_CG, IB_AMP, VCAS_P
  and VCAS_N to VSS, and the start-up node SU is held low. When EN rises, MSI (0.42/4 um PMOS)
  injects into VBN until MSC, a leg of the reference mirror, charges SU (a 20 x 20 um MIM) and turns
  MSI off. Three 0.42/16 um NMOS in series (MSL1 to MSL3) pull SU down with 0.6 to 2.4 uA whenever
  the reference is off, against the 7.6 to 16 uA of MSC (doc/bias.md, Start-up), so the bias also
  restarts after a supply interruption with EN tied to the supply.

## Comparison with published inductorless balun-LNAs

The rows are the two reference papers and the works that their comparison tables list. Figures are
typed as each paper prints them, with bands converted to MHz. They are simulated or measured
results in other processes and at other supplies, as marked where the paper says which. A dash is a
figure that the table does not give.

| Work | Band (MHz) | S11 (dB) | Gain (dB) | NF (dB) | IIP3 (dBm) | Power (mW) | Supply (V) |
|---|---|---|---|---|---|---|---|
| Wideband Balun-LNA Employing gm-Boosting Feedback Technique and CBLD Circuit for Digital Televisions Tuner Application (simulated) | 48-864 | <-10 | 24 | 5 | - | 2.5 | 2.8 |
| *Listed in Table I of that paper* | | | | | | | |
| A CMOS active feedback balun-LNA with high IIP2 for wideband digital TV receivers | 50-860 | <-8.5 | 17-18 | 2.5-3 | - | 30 | 1.2 |
| A wideband inductorless LNA with local feedback and noise cancelling for low-power low-voltage applications | 200-3800 | <-10 | 16-19 | 2.8-3.4 | - | 5.7 | 1 |
| A 0.008 mm2 1-6.2 GHz Receiver Front-End with Inverter–Base Shunt-Feedback Balun-LNA | 1000-6200 | <-10 | 48.2 | 3.4-4.2 | - | 22.2 | 1.8 |
| A PVT Insensitive Noise Canceling Balun-LNA for TV Receiver Application | 10-1000 | <-10 | 14.5 | 2.5 | - | 3.6 | 1.2 |
| A 0.061-mm2 1-11GHz noise-cancelling low-noise amplifier employing active feedforward with simultaneous current and noise reduction | 1000-11000 | <-10 | 14-17 | 3.5-5.5 | - | 9 | 1.2 |
| Reference [30] of "Wideband Balun-LNA Employing gm-Boosting Feedback Technique and CBLD Circuit for Digital Televisions Tuner Application" | 20-2000 | <-10 | 18.5 | 2.5-3.5 | - | 4.1 | 1 |
| A 50-MHz–1-ghz 2.3-dB NF Noisecancelling Balun-LNA Employing a Modified Current-Bleeding Technique and Balanced loads | 50-1000 | <-10 | 24-30 | 2.2-3.3 | - | 19.8 | 2.2 |
| Broadband balun-LNA employing local feedback gm-boosting technique and balanced loads for low-power low-voltage applications | 50-1300 | <-10 | 24-27.5 | 2.3-3 | - | 5.7 | 1 |
| A broadband PVT-insensitive all-nMOS noise-cancelling balun-LNA for subgigahertz wireless communication applications | 100-1000 | <-10 | 14 | 2.4 | - | 2.7 | 1.2 |
| An inductorless wideband gm-boosted balun LNA with nMOS-pMOS configuration and capability coupled loads for sub-GHz IOT applications | 130-930 | <-10 | 16.6-19.6 | 3.6-5 | - | 3 | 1.8 |
| A Low-Power Inductor-Less Linear Wideband CMOS Balun-LNA Using Current Reuse And Linearity Techniques (simulated) | 300-5000 | <-11 | 15.4-16.1 | 3.25-3.7 | +5 | 2.97 | 1.2 |
| *Listed in Table II of that paper* | | | | | | | |
| A UWB CMOS Low-Noise Amplifier with Noise Reduction and Linearity Improvement Techniques (simulated) | 2400-10400 | <-11.2 | 9.5 | 3.5 | +13.1 | 14.8 | 1.2 |
| A 50-MHz-1-GHz 2.3-dB NF Noise-Cancelling Balun-LNA Employing a Modified Current-Bleeding Technique and Balanced Loads (measured) | 50-1000 | <-10 | 24-30 | 2.3-3.3 | -1.7 | 19.8 | 2.2 |
| A Low Power Wideband Balun-LNA Employing Local Feedback, Modified Current-Bleeding Technique, and Balanced Loads (simulated) | 650-8500 | <-13 | 17 | 2.75-3.5 | -1.358 | 7.4 | 1 |
| An inductor-less CMOS broadband balun gm-boosting LNA exploiting noise cancellation techniques (measured) | 100-6000 | <-10 | 15.5 | 3-4 | +1.5 | 14 | 1.8 |
| Broadband Balun-LNA Employing Local Feedback gm-Boosting Technique and Balanced Loads for Low-Power Low-Voltage Applications (measured) | 50-2100 | - | 24-27.5 | 2.3-3 | -2.2 | 5.7 | 1 |
| A Wideband Differential Linear Low-Noise Transconductance Amplifier With Active-Combiner Feedback in Complementary MGTR Configurations (measured) | 100-3100 | - | 7.2 | 2.5-3.4 | +17.8 | 23.9 | 1.8 |
| An Inductorless Wideband Gm-Boosted Balun LNA With nMOS-pMOS Configuration and Capacitively Coupled Loads for Sub-GHz IoT Applications (measured) | 700-2200 | - | 21.9-26.8 | 2.9-3.8 | +11.4 | 15.1 | 1 |
| A Blocker-Tolerant Receiver Front End Employing Dual-Band N-Path Balun-LNA for 5G New Radio Cellular Applications (simulated) | 130-930 | <-10 | 16.6-19.6 | 3.6-5 | -8.5 | 3 | 1.8 |
| A Reconfigurable Balun-LNA and Tunable Filter With Frequency-Optimized Harmonic Rejection for Sub-GHz and 2.4 GHz IoT Receivers (measured) | 50-700 | - | 26.5 | <4.25 | -11.5 | 33.6 | 1.2 |
| An Inductorless Low Power Wideband Push-Pull Balun LNA with Dual Stage Noise Cancellation and IIP2/IIP3 Linearity Modes for Sub-GHz Wireless Applications (measured) | 65-840 | <-10 | 12.5-15.5 | 3.2-5 | +8.3 | 6.4 | 1.8 |
| A Linear Wideband CMOS Balun-LNA With Balanced Loads (simulated) | 470-3300 | <-10 | 19.45-22 | 2.57-3.5 | +2.81 | 12.5 | 1.5 |
| Reference [18] of "A Low-Power Inductor-Less Linear Wideband CMOS Balun-LNA Using Current Reuse And Linearity Techniques" (measured) | 2100-5200 | <-10 | 12.7-15.7 | 1.46-1.96 | - | 16 | 1 |
| This work (extracted core and bias; IIP3 from the model) | 48-864 | <-10.23 | >19.83 | <5.46 | -4.2 to +1.7 | 13.27 | 1.8 (1.62 to 1.98) |

Notes on the table:

- Titles are given as each paper's reference list prints them, so a work listed by both papers can
  be spelled differently. Two works are cited by reference number because their titles name a
  process.
- The first paper's Table I gives voltage gain and no IIP3, and does not say which rows are
  measured. Its own row is simulated (Section IV). Its text gives the band as 48 to 864 MHz, while
  its Table I prints 0.04 to 0.864 GHz.
- The second paper's Table II gives S21 as the gain, and its own band is the -1 dB gain bandwidth.
  Its row for the N-path balun-LNA carries the same band, S11, gain, NF, power and supply as the
  first paper gives for its reference [44].
- The row of this work is the Results table above: the worst S11, least gain and largest NF in
  band over the five corners, the model's IIP3 from its worst corner to tt, and the supply power at
  tt.
- Not every listed work is inductorless or covers the TV band. They are the works that the two
  papers compare against.

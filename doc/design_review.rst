Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. The table keeps
each fault that they showed, what was done about it and the test or run that covers it. Rows 1 to 10
are from the review of the architecture, rows 11 to 13 from a second reading of the plan, and rows 14
to 22 from the change of bias described in doc/bias.md and its review. Rows 23 to 28 are cases met
while the behavioural model was built, kept in the same form. Rows 29 to 31 are the three findings
of the review of the drawn core (the section "Review of the drawn core" of the architecture's design
review, its findings 11 to 13). Rows 32 to 37 are from the review of the proposed change of the CS
branch for noise, made before the change by a reviewer with no part in it, on the schematic.
Rows 38 and 39 are findings 14 and 15 of the review of the resized core. Rows 40 to 46 are from
the review of the matched reference and the second change of the core, made by a reviewer with no
part in either, on the redrawn core before its currents and CEQ were centred (R_REF units
16.7 um, CEQ 9.0 um), with 30 mismatch samples at the locked corners and the crossings. Rows 47
and 48 are findings 14 (in layout) and 16 of the review of the resized core, taken when bias_gm was
drawn. Rows 49 and 50 are cases met after the bias was drawn, kept in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 100 nF bench DC block charges through about 145 ohm, so RF_IN settles with a 14 us time
       constant and start-up settling misses 20 us.
     - high
     - Benches use a 1 nF block. Transient benches settle on a coarse step and start the tone after
       start-up. settle_us is the longer of the times after the ramp and after EN rises.
     - ``startup`` and ``tran`` at every corner
   * - 2
     - M_CS gate capacitance behind a 5 pF coupling leaves a = 0.8, and OUT_N sits 1.7 to 2.5 dB
       below OUT_P without mismatch.
     - high
     - C_C is 20 pF (11 MIM units) with R_G about 56 kohm. Balance is set with the measured coupling
       ratio a, which the ac bench prints as ``coupling``.
     - ``ac`` at every corner without mismatch (project rows imbalance_nominal and phase_nominal),
       imbalance and phase rows
   * - 3
     - A sink resistor splits match, balance and cancellation into three conditions, and holding
       balance leaves part of the CG and amplifier noise uncancelled.
     - medium
     - Balance is held exactly and the residue is budgeted. See row 13 for the choice of sink.
     - ``noise`` at every corner; the ``terms`` bench prints G_M, G_CS and G_K at tt in ``make run``
       (17.9, 18.7 and 2.5 mS on the schematic)
   * - 4
     - Constant-gm currents raise drops and overdrives at ss_hot and at 125 C with low resistors, so
       the CG stack needs more than 1.62 V.
     - high
     - Headroom is held at ss_hot and ff_hot, which are in the lock. The cascodes are low-threshold
       devices.
     - every row at ss_hot and ff_hot, and the project row saturation (``margins`` bench)
   * - 5
     - At ss_cold VCAS_P would have to exceed the supply with a standard-threshold cascode whose
       body is at VSS.
     - high
     - M_A and M_B are nfet_01v8_lvt. Every bias line is set by a replica in bias_gm.
     - project row saturation at ss_cold and ff_hot
   * - 6
     - A small M_CS current replica far away in the bias block spreads the imbalance to about 1.2 dB
       over 30 samples.
     - high
     - The M_CS replica (40 x 0.25 um, 10 um2) is in cs_bleed, inside the core.
     - imbalance and phase rows, 30 samples at every corner
   * - 7
     - A .noise deck keeps the source at the corner temperature, so NF reads low at 125 C.
     - medium
     - The source resistor is held at 290 K. ngspice 45 reads a resistor's instance temp as an
       offset from 27 C in its noise, so the deck sets temp=-10.15; a known-F test checks the
       figure at two circuit temperatures.
     - ``noise`` and the known-F test in tests
   * - 8
     - With the source and DC block left in, current injection reads the wrong impedance and S11
       fails.
     - medium
     - The sp bench injects at the pin behind the pad and ESD, with source and block removed.
     - ``sp`` and the 50 ohm resistor test in tests
   * - 9
     - With RF_IN open the loop gain may stay below 1, so a phase-margin measure finds no crossing.
     - medium
     - The row holds the least abs(1 + T) from 1 MHz to 10 GHz, from a double injection between the
       amplifier output and the M_CG gate coupling.
     - ``loop`` at every corner
   * - 10
     - The amplifier pole delays the CG path and M_B output resistance shunts OUT_N only, leaving 4.5
       to 6 degrees of phase error before mismatch.
     - medium
     - Phase error without mismatch is budgeted at 3 degrees.
     - project row phase_nominal at every corner, phase row
   * - 11
     - The startup figure passes a bias that never restarts after EN, an EN that does nothing, or a
       reference that hangs on the ramp, because each current settles at once to zero.
     - high
     - The startup bench also prints the distance of every line after EN rises from its value after
       the ramp, the supply current while EN is low and the supply current after the ramp.
     - project rows startup_restart, startup_off and startup_on at every corner
   * - 12
     - Slow transistors with low resistors at 1.62 V and 125 C are a worse headroom crossing than
       any locked corner.
     - high
     - Run once by hand (ss models with low resistors and capacitors, 1.62 V, 125 C): saturation
       margin -0.026 V against -0.020 V at ss_hot, gain 13.49 dB, gain distance 3.57 dB, NF 6.56 dB.
       It is worse than every locked corner. With the bias of doc/bias.md the case is a corner of
       signoff/crossings.toml (ss_hot_lowres), where the saturation margin is 0.106 V.
     - ``signoff/crossings.toml``: ac, noise and margins at three crossings
   * - 13
     - A resistor sink cannot meet both the 0.30 V RF_IN level and the noise budget, and a
       transistor sink needs a bias port that no block has.
     - medium
     - See the note below.
     - ``noise`` and ``margins`` at every corner
   * - 14
     - With replicas in bias_gm and a reference of L = 4 um devices, G_M ran from 7.7 to 23.1 mS and
       G_CS from 13.2 to 19.5 mS over the five corners, because the amplifier replica sat in weak
       inversion and M_CG in velocity saturation.
     - high
     - The reference pair, M_CS, M_CG and M_AMP run at one current density and L, each with its
       replica in the core (doc/bias.md).
     - ``ac`` at every corner (project rows imbalance_nominal and phase_nominal), ``flat``,
       ``signoff/crossings.toml``
   * - 15
     - Equal current densities in M_CG and M_CS cannot meet the balance condition while both outputs
       carry the same DC current.
     - high
     - The outputs carry different DC currents (0.67 and 1.26 mA at tt) through equal load units.
       OUT_P sits about 0.26 V above OUT_N, which the AC-coupled mixer does not see.
     - ``ac`` and ``margins`` at every corner
   * - 16
     - M_AMP drains at about 1.5 V while its replica sits at 0.45 V, so A moved from 1.91 to 2.34
       over the corners in sizing runs without the kit's ngspice settings.
     - medium
     - A cascode on VCAS_N holds the M_AMP drain near 0.5 V, and 25 ohm of degeneration halves the
       remaining spread (A from 1.14 to 1.22 in the same sizing runs, 0.59 now at tt).
     - ``ac`` at every corner, ``loop`` at every corner
   * - 17
     - The amplifier pole lags the CG path by about 16 degrees of A at 864 MHz (sizing runs at
       A = 1.2, without the kit's settings).
     - medium
     - The boost gain is 0.59, so the lag is small, and CEQ on OUT_N (0.07 pF, sized on the
       extracted core, where the CG side also carries more wiring) delays the CS path by the rest.
       Phase error without mismatch is 2.46 degrees at worst there, with a flat imbalance.
     - project row phase_nominal, phase row
   * - 18
     - At ss with low resistors, 1.62 V and 125 C the VCAS_P and VCAS_N source legs in bias_gm run
       into triode (0.188 V and 0.205 V across them against 0.247 V of saturation voltage), so they
       deliver 14% and 12% less current and the cascode lines follow the supply.
     - high
     - The trim mirror legs and their diode are 40 um wide at L = 1 um, and the margins bench now
       covers every bias_gm leg that sources a bias line. R_K fell to 400 ohm, so VCAS_P sits lower.
       The locked corners hold 0.117 V or more and the crossing 0.103 V.
     - project row saturation at every corner; crossings row saturation
   * - 19
     - Supply power at 1.8 V and 27 C reads 14.22 mW with fast transistors and low resistors in the
       reviewer's own deck, because constant-gm currents go as 1/R^2. The same deck reads 12.38 mW at
       tt, against 9.88 mW from the tran bench, and the first budget in doc/bias.md added up wrong.
     - medium
     - The difference at tt is the kit's ngspice settings, which the reviewer's deck did not load
       (ngbehavior=hsa, 6% less lvt current in a single-device check). Power with the final sizes is
       11.23 mW at tt in the tran bench. Fast transistors with low resistors at 1.8 V and 27 C read
       12.73 mW in the same bench, run once outside CI (``signoff sim`` of a copy of
       signoff/crossings.toml with that corner and the tran bench).
     - ``tran`` at tt (power row); doc/failures.md
   * - 20
     - The amplifier cascode holds DA at 0.50 V while the replica drain sits at 0.68 V, so M_AMP runs
       about 6% above its intended ratio to M_CS.
     - low
     - Open. A replica of MAC under MAMPR, or a lower MAC gate level, would match the two.
     - ``ac`` at every corner
   * - 21
     - One sigma of the M_CS replica's threshold moves the imbalance by 0.14 dB, far more than any
       other device, and the imbalance row over 30 samples read 0.96 dB at ss_cold.
     - medium
     - MREP doubled to 80 um (M_CS / 10) and split around M_CS, and the replicas of M_CG and M_AMP,
       RKR, RAMP and R_K enlarged. The worst sample is now 0.80 dB. The table is in doc/mismatch.md.
     - ``make sensitivity``; imbalance and phase rows, 30 samples at every corner
   * - 22
     - Slow transistors at 1.62 V and 125 C cross the headroom, noise and balance limits in ways the
       locked corners do not show.
     - medium
     - signoff/crossings.toml runs gain, balance, phase, NF, saturation and start-up at three crossings
       on the extracted core. Gain, phase, saturation and start-up are met there. Balance and NF
       miss and are listed.
     - ``signoff/crossings.toml``; doc/crossings.md
   * - 23
     - A model built from the leaf schematics alone lacks the extracted wiring on the input and the
       Miller part of the M_CS gate-drain capacitance, so its C_IN was 1.5 pF against 2.3 pF and its
       S11 read -13.3 dB where the extracted core reads -9.9 dB at tt.
     - medium
     - The model bench adds every extracted capacitor of lna_core to the leaf that holds its nets and
       takes Y_in with each block loaded by its cascode. The model's S11 is within 0.15 dB of the
       transistors' at every corner.
     - ``model`` at every corner (model_s11 against s11)
   * - 24
     - Each path's noise modelled as an output current alone cannot be cancelled, so the model
       would overstate NF by the whole M_CG and amplifier share.
     - medium
     - The CG noise current flows from OUT_P to RF_IN in the model, as the channel noise does. The
       model's NF is within 0.2 dB of the transistors' at every corner.
     - ``model`` at every corner (model_nf against nf); pytest test_model_cancels_cg_noise_only_at_balance
   * - 25
     - A DC sweep of the pin cannot give the RF transfer curve, because C_C and the gate couplings of
       M_CG and the amplifier are open at DC, and a 20 MHz transient left the third-order term of
       cg_boost uncertain by a factor of 50 (doc/failures.md).
     - medium
     - The DC sweep moves the coupled gate lines with the input, the M_CG gate line through a VCVS
       on AMP, and the coefficients are scaled by the ratio of the RF and DC transconductances.
     - ``model`` at every corner; pytest test_taylor_coefficients_of_known_polynomial
   * - 26
     - Two tones through the pad and mixer fixtures and a 1 nF block leave a floor near -80 dBV in
       every bin, so IM3 at the lower levels is not seen and an intercept from it is meaningless.
     - medium
     - The two-tone run drives the model alone through a 1 uF block. The bench refuses slopes more
       than 0.1 and 0.3 from 1 and 3.
     - ``model`` at every corner; pytest test_intercept_refuses_a_floor
   * - 27
     - The model's IIP3 is an extrapolation of polynomial terms taken from DC, and a polynomial
       cannot show compression.
     - medium
     - ``make records`` repeats the two-tone test on the extracted core at tt and ss_cold and sweeps
       its compression at tt. The model reads 4.5 to 4.6 dB below the transistors and gives no
       P1dB, and the datasheet gives both. Not in CI.
     - ``make records``; doc/records.md
   * - 28
     - A slip in a leaf schematic after the layout is drawn reaches the model, whose block parameters
       come from the schematics, but none of the rows on the extracted core.
     - low
     - The model's agreement row holds the model to the drawn core. The planted bleeder slip
       (N = 4 sizes in cs_bleed) is caught by it, and LVS catches any such slip as well.
     - fault bleed_ratio_model (spec:model_agree); ``signoff/lna_core.toml`` LVS
   * - 29
     - NF is 6.01 dB at ss_hot and 864 MHz (F - 1 = 2.99) against 5.5 dB. The CS branch takes 1.63 of
       it, M_B and the bleeders 0.70, which the plan had budgeted at 0.22.
     - high
     - The per-device budget is a project command (``make noise-budget``, doc/noise.md). M_CS at
       L = 0.22 um cut the input capacitance and the top-of-band residue: 5.86 dB at ss_hot and
       5.85 dB at ff_hot. Lower gm on M_B failed mismatch at the hot corners (row 32). The row stays
       pending with its budget table and the attempts in doc/failures.md.
     - ``noise`` at every corner and crossing; ``noise_budget`` tables before and after in doc/noise.md
   * - 30
     - The input node carries 2.5 pF, so S11 is -9.9 dB at tt and -9.2 dB at ss_cold, and the M_CG
       share grows 3.4 times from 400 to 864 MHz.
     - medium
     - M_CS at L = 0.22 um has 23% less gate area. S11 is -10.03 dB at worst (ss_cold), so the
       stretch row is met at every corner. The project's -10.5 dB row is not, and is pending. At
       L = 0.20 um S11 read -10.67 dB, but the balance failed under mismatch at a crossing.
     - ``sp`` at every corner, rows s11_stretch and s11_margin
   * - 31
     - The model's gain rises with level in its one-tone sweep, and the transistor two-tone at
       ss_cold in the records disagrees by 3.3 dB with another deck.
     - medium
     - Each polynomial of the model stops at its turning point and each branch current is held
       between cut-off and the cascode knee fitted by the model bench, so the model compresses at
       every corner. The -0.84 dBm came from open outputs and levels above the 3:1 slope. The
       records now run the transistors with the mixer loads at every corner, slopes within 0.1 of
       1 and 3, refused sets moved down and the step halved once. Two cases reach no accepted set
       and are listed as failed in doc/records.md.
     - ``make records`` (doc/records.md); tests/test_model.py (gain falls with level, limits at
       cut-off and knee, turning points, two-tone record handling)
   * - 32
     - With the branch currents 20% up and M_B and the bleeders at lower gm, mismatch sample 1 (28%
       more reference current) puts M_B 0.14 V into triode at ss_hot and ff_hot, and the imbalance
       reads 2.2 dB against 1 dB.
     - high
     - The change was dropped. The currents and M_B stay as they were, and M_B keeps its margin.
     - ``ac`` with 30 samples at every corner (imbalance 0.56 dB at worst)
   * - 33
     - The same proposal leaves M_B at 0.025 V and the VCAS_N leg at 0.070 V above saturation at the
       crossing of slow transistors with low resistors at 1.62 V and 125 C.
     - high
     - Dropped with row 32.
     - ``margins`` in signoff/crossings.toml
   * - 34
     - The proposal's NF was read on a 10-point-per-decade grid whose last in-band point is 794 MHz,
       so its figures were optimistic by up to 0.1 dB.
     - medium
     - Every NF figure of the change is from the noise bench, which covers 864 MHz, and then from
       the extracted core.
     - ``noise`` at every corner
   * - 35
     - The sizing harness of the proposal held other sizes than the proposal (M_CG, bleed resistor),
       so a rerun read 1.36 dB of imbalance.
     - medium
     - The harness is not part of the project. Every figure of the change comes from the signoff
       benches on the committed netlists.
     - the signoff run of balun_lna
   * - 36
     - Power in the proposal reads 12.56 mW in the tran bench at tt, over the 12.5 mW aim, and the
       bench's 5 to 7 us window reads the settled power 4.4% low.
     - low
     - The change keeps the committed currents. The tran bench now starts its tone at 25.2 us and
       averages the supply from 23 to 25 us, so power reads the settled 11.24 mW at tt (10.58 mW in
       the old window) and the transient gain at ss_cold rises from 20.40 to 21.24 dB.
     - ``tran`` at tt, row power
   * - 37
     - The imbalance without mismatch at the ss_hot_lowres crossing rises to 0.34 dB with M_B near
       triode.
     - low
     - Dropped with row 32. The taken change reads its own figures there (signoff/crossings.toml).
     - ``ac`` in signoff/crossings.toml
   * - 38
     - The bias spreads widely under mismatch: sigma/mean of the RF_IN level 10.7 to 18.7 % over 30
       samples, and sample 1 at ss_hot puts a bleeder finger 26 mV into triode. MN1 was 0.5 um2 against
       74 mV on R_REF.
     - high
     - MN1 and MN2 at L = 1 um with four times the current, the PMOS pair at L = 4 um, the trim mirror
       output four times larger (doc/bias.md). Spread 2.1 to 3.4 %, least margin 0.099 V over 150
       samples.
     - project rows bias_spread and saturation_mismatch (30 samples at every corner), and
       saturation_mismatch at the crossings
   * - 39
     - NF rises 0.7 dB from 400 to 864 MHz at ss_hot, from the M_CG residue, M_B and the boost
       amplifier at the top of the band.
     - medium
     - The capacitance at RF_IN and at X is budgeted part by part (``node_cap``, doc/noise.md), and
       the second change of the core cuts it: M_CS and M_AMP at higher density, a lower G_M with
       unequal loads. NF 5.48 dB at ss_hot, 5.19 dB at ff_hot.
     - ``noise`` at every corner, ``make noise-budget`` at tt, ss_hot and ff_hot
   * - 40
     - NF read 5.535 dB at ss_hot on the redrawn core, against 5.44 dB estimated, because the longer
       reference pair moves about 3 % of the core current away from ss_hot.
     - high
     - R_REF units shortened to 16.5 um (2.5 % more current, 0.19 mW). NF 5.48 dB at ss_hot.
     - row nf at every corner
   * - 41
     - Imbalance without mismatch 0.304 dB at ss_hot, and 0.98 dB for sample 1 at ff_cold_highres,
       where no row checked the mismatch samples.
     - medium
     - CEQ 8.95 um centres the budget (0.30 dB at worst). The crossings carry the mismatch rows,
       0.97 dB at worst.
     - project row imbalance_nominal; imbalance_mismatch in signoff/crossings.toml
   * - 42
     - At ss_hot_lowres under mismatch M_B falls to 0.074 V (sample 30), with four samples under
       0.1 V, and no mismatch row ran there.
     - medium
     - saturation_mismatch (at least 0.05 V) now runs at the crossings. 0.057 V at worst. R_LN was not
       shortened, because its drop buys the M_B noise.
     - saturation_mismatch in signoff/crossings.toml
   * - 43
     - At ss_cold sample 4 puts M_CG at 0.097 V, through a VCAS_P 40 mV low from the small replica
       MRCP (0.9 um2).
     - low
     - None in this change. The 0.05 V row holds, and MRCP can grow with bias_gm's layout.
     - project row saturation_mismatch at ss_cold
   * - 44
     - The RF_IN spread does not follow the margins that fail. At ss_hot_lowres the drain voltage of
       M_B spreads 4.3 % and VDD - VCAS_P 6.4 % while RF_IN spreads 2.1 %.
     - medium
     - saturation_mismatch is the row that binds the headroom in every sample. bias_spread stays as
       the measure of the reference.
     - saturation_mismatch at every corner and crossing
   * - 45
     - With unequal loads the balance depends on the resistance of the mixer load. Without the 2 kohm
       baseband resistor the imbalance reads 0.67 dB at ss_hot and 1.04 dB at ff_cold_highres.
     - medium
     - None in this change. The datasheet states the load that the balance assumes.
     - ``ac`` with the mixer fixture at every corner; the case itself was run outside CI
   * - 46
     - Supply current at tt is over the 6.2 mA budget line, and the worst of 30 samples at tt reads
       13.74 mW.
     - low
     - The power budget is restated per change in the datasheet. The row holds at nominal,
       13.19 mW, and with the centred currents the worst sample at tt reads 13.94 mW.
     - row power at tt
   * - 47
     - Finding 14 in layout: the matching of the reference existed only in simulation, and R_REF was
       a 1 um wide resistor that the kit's generator does not draw.
     - high
     - bias_gm is drawn (layout/bias_gm.tcl): the reference pair common-centroid with dummies, the
       mirror and trim legs interdigitated with their references, R_REF in four 5.73 um units of
       the loads' width and orientation. RRCP in 1.41 um segments that track R_REF, the currents
       re-centred (doc/bias.md). The gradient between R_REF and the loads, which no layout shows,
       is stated with its sensitivities.
     - ``signoff run signoff/bias_gm.toml`` (DRC, LVS, extraction, bias_startup, the planted fault
       mirror_leg_layout); every row of balun_lna and crossings on the extracted core and bias,
       with bias_spread and saturation_mismatch over 30 samples
   * - 48
     - Finding 16: the model's IIP3 was 3.0 to 5.4 dB below the transistors', and at ff_hot the
       transistor two-tone with the mixer loads had no 3:1 region.
     - medium
     - The model's third-order term is refitted from DC surfaces with the drains and outputs free,
       output-swing terms and input terms scaled as the CG drain current (doc/datasheet.md). With
       the mixer loads, on levels clean for both, it reads +0.76, -0.81, -0.05, -0.86 and -0.00 dB
       from the transistors at tt, ss_hot, ss_cold, ff_cold and ff_hot (``make records`` on the
       netlists of commit 7801348). At ff_hot the bleeders MBLD1 and MBLD2 set the departure from the 3:1
       slope: made linear at their operating point, every level set from -45 to -20 dBm is clean
       (doc/records.md, benches/im3_swap.py).
     - project row iip3_agree at tt (``iip3_agree`` bench, model and transistors with the mixer
       loads); the other corners in ``make records``
   * - 49
     - A short supply interruption with EN tied to the supply leaves SU charged on CSU, so at
       ss_cold the bias does not restart within 60 us after a 1 or 20 us interruption, and takes
       22 to 53 us after longer ones (hand-run decks on the extracted circuit, doc/failures.md).
     - high
     - Three 0.42 / 16 um NMOS in series (MSL1 to MSL3) pull SU down whenever the reference is off,
       with a third or less of the current of MSC, which still holds SU near VDD while the
       reference runs (doc/failures.md, Bias restart after a short supply interruption).
     - project row startup_dip at every corner (``dip`` bench, five interruptions from 1 us to
       1 ms, at 0 and 0.2 V); project row startup_idle over 30 mismatch samples (``margins``
       bench); a schematic sweep of 30 interruptions at the locked corners and the crossings,
       outside CI
   * - 50
     - R_LN carries 2.4 times the current of R_LP and is shorter, against the block list.
     - medium
     - None: three sized attempts cost 0.44 to 0.83 dB of NF (doc/failures.md).
     - project rows load_currents and load_sizes (``loads`` bench), open

Row 13 in detail
----------------

We kept the resistor sink, now 900 ohm because the CG branch carries 0.45 mA (doc/bias.md).
The figures below are from the first bias, with a 330 ohm sink. With ideal bias lines at the typical corner, a
long-channel transistor sink (72/1 um at 1.1 mA) put 0.5 of F - 1 of its own channel noise on the pin,
against 0.13 for a 400 ohm resistor at about the same drop, and NF was 0.4 dB worse. Because VG_CG comes
from a replica of M_CG standing on a scaled copy of R_K, RF_IN stays between 0.29 and 0.39 V over the
five corners (margins bench), not the 0.45 V that the case expects at ff_hot. The case still holds in
part: the CG stack loses saturation at ss_hot (M_CG 0.02 V into triode) and is short of the 0.1 V
margin at ff_hot (0.05 V), and NF misses at the hot corners. Those rows are pending, and the headroom is
to be recovered in the cascode bias rather than in the sink.

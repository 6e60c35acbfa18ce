# pepbalun-lna

pepbalun-lna is an inductorless single-to-differential balun LNA for the RF input of a terrestrial and
cable digital-TV tuner, 48 to 864 MHz, on SKY130 1.8 V devices. It is a CG-CS noise-cancelling balun:
the common-gate input M_CG sets the 50 ohm match and its gm is boosted by a local inverting amplifier,
the common-source stage M_CS cancels M_CG's noise, and a bleeding transistor with a bleed resistor lets
M_CS run at N = 3 times the current of its output load. The outputs do not carry the same current:
R_LN takes about 2.4 times the current of R_LP, and R_LP is the longer unit, so the balance holds for
the mixer load on the outputs (doc/datasheet.md, Loads and bleed ratio). A beta-multiplier constant-gm reference biases every stage, so every gain goes as R_L / R_REF.

The technique is that of "Wideband Balun-LNA Employing gm-Boosting Feedback Technique and CBLD Circuit
for Digital Televisions Tuner Application" (Section III, with its 2.8 V design point in Section IV), carried to a
1.62 V minimum supply. EN and TRIM are static pins decoded by transistors in bias_gm and there is no
clocked logic, so the project has no RTL, no digital flow and no logic fault.

```
          +----------------------------------- lna_core -----------------------------------+
RF_IN --+-| cg_boost: M_CG, sink R_K, boost amplifier -- D_CG --> cascode_load: M_A, R_LP  |-- OUT_P
        | |                                                                                |
        +-| cs_bleed: C_C, M_CS and replica, M_BLD, R_BLD -- X --> cascode_load: M_B, R_LN |-- OUT_N
          +--------------------------------------------------------------------------------+
               ^ VG_CG, VG_AMP          ^ IB_CS                ^ VCAS_P, VCAS_N
          +-------------------------------------------------------------------+
          | bias_gm: constant-gm reference, start-up, EN, TRIM[1:0], replicas |
          +-------------------------------------------------------------------+
                 ^ EN, TRIM0, TRIM1
```

## Results

Figures from `signoff run` of balun_lna and of bias_gm at commit e8a7e45, which added the start-up
pull-down of bias_gm (doc/bias.md, Start-up), of lna_core at 6db30ad and of crossings at e3fc553.
The lna_core and crossings rows were not rerun on e8a7e45 outside CI. On e8a7e45 every figure of
balun_lna that does not take mismatch samples reads as on commit 0d990e6 to the digits below,
except the start-up rows and the IIP3 agreement. The rows over 30 mismatch samples read a new set
of draws, because the three new devices take draws of their own (doc/mismatch.md). Every row of signoff/balun_lna.toml simulates lna_core and
bias_gm from their Magic layouts (capacitance extraction), joined by the estimated routes of
spice/balun_lna_wires.spice until the top cell is drawn, so no block is simulated from its
schematic. The typical column is at tt, 1.8 V, 27 C, and the worst column is the worst of the five
locked corners. Rows that are not yet met stand in `signoff/pending`.

| Row | Limit | Typical, extracted | Worst, extracted | Worst, schematic | Status |
|---|---|---|---|---|---|
| Differential gain from the pin, least in band | at least 13 dB | 21.12 dB | 19.83 dB, ss_cold | 20.47 dB, ss_cold | met |
| Differential gain of the drawn core (core_gain) | at least 13 dB | 21.52 dB | 20.31 dB, ss_cold | (drawn only) | met |
| Gain distance from typical | at most 1.5 dB | 0 dB | 1.29 dB, ss_cold | not run | met |
| S11, largest in band | at most -9 dB | -11.89 dB | -10.23 dB, ss_hot | -11.79 dB, ss_hot | met |
| S11, stretch | at most -10 dB | -11.89 dB | -10.23 dB, ss_hot | -11.79 dB, ss_hot | met |
| S11 with margin (project row) | at most -10.5 dB | -11.89 dB | -10.23 dB, ss_hot | -11.79 dB, ss_hot | open |
| NF, largest in band, 290 K source | at most 5.5 dB | 4.38 dB | 5.46 dB, ss_hot | 5.22 dB, ss_hot | met |
| NF with margin (project row) | at most 5.2 dB | 4.38 dB | 5.46 dB, ss_hot | 5.22 dB, ss_hot | open |
| Imbalance, 30 mismatch samples | at most 1 dB | 0.65 dB | 0.83 dB, ss_cold | not run | met |
| Phase error, 30 mismatch samples | at most 5 deg | 1.63 deg | 3.49 deg, ff_hot | not run | met |
| Imbalance without mismatch (project row) | at most 0.3 dB | 0.21 dB | 0.28 dB, ff_hot | 0.57 dB, ss_cold | met |
| Phase error without mismatch (project row) | at most 3 deg | 1.19 deg | 2.82 deg, ff_hot | 4.57 deg, ss_cold | met |
| Rollet K, 1 MHz to 10 GHz | above 1 | 139 | 80, ff_hot | 81, ff_hot | met |
| abs(delta), 1 MHz to 10 GHz | below 1 | 0.740 | 0.740, tt | 0.659, tt | met |
| Boost loop, least abs(1 + T) | at least 0.77 | 0.972 | 0.972, ff_cold | not run | met |
| Saturation margin, core and bias legs (project row) | at least 0.1 V | 0.154 V | 0.117 V, ss_cold | 0.119 V, ss_cold | met |
| Saturation margin, 30 mismatch samples (project row) | at least 0.05 V | 0.133 V | 0.095 V, ss_cold | not run | met |
| Spread of the RF_IN level, sigma/mean of 30 samples (project row) | at most 0.05 | 0.025 | 0.033, ss_cold | not run | met |
| Supply power, no signal | at most 14 mW | 13.27 mW | (tt only) | not run | met |
| Transient gain at 400 MHz after a ramp from zero | at least 13 dB | 22.29 dB | 21.36 dB, ss_cold | not run | met |
| Start-up settling | at most 20 us | 5.95 us | 7.46 us, ss_cold | not run | met |
| Restart after five supply interruptions, EN tied to the supply (project row) | at most 20 us | 6.58 us | 8.92 us, ss_cold | not run | met |
| Start-up injector held off, VDD less SU, 30 mismatch samples (project row) | at most 0.1 V | 0.0135 V | 0.0232 V, ff_cold | not run | met |
| Start-up of the drawn bias alone (bias_startup) | at most 20 us | 5.73 us | 7.23 us, ss_cold | (drawn only) | met |
| Model against the transistors, gain at 400 MHz | at most 0.5 dB | 0.10 dB | 0.26 dB, ss_cold | (model) | met |
| IIP3 at 400 and 410 MHz, model (stretch) | at least -10 dBm | 1.73 dBm | -4.24 dBm, ff_hot | (model) | met |
| Model IIP3 against the transistors' with the mixer loads, at tt (project row) | at most 1 dB | 0.80 dB | (tt only) | (model) | met |
| Model gain, least in band (project row) | at least 13 dB | 21.52 dB | 20.43 dB, ss_cold | (model) | met |
| Model NF, largest in band (project row) | at most 5.5 dB | 4.27 dB | 5.60 dB, ss_hot | (model) | open |
| Model S11, largest in band (project row) | at most -9 dB | -12.02 dB | -10.24 dB, ss_hot | (model) | met |
| Current of R_LN over that of R_LP (project row) | 0.95 to 1.05 | 2.42 | 2.53, ss_hot | 2.42, tt only | open |
| Size difference of R_LP and R_LN as drawn (project row) | at most 0 % | 26.7 % | 26.7 % | 26.7 %, tt only | open |

The two load rows come from the loads bench in the signoff run of balun_lna in the clean CI run of
commit 065e648, extracted core and bias; the core is that of e8a7e45. The schematic figure is
`signoff sim ... loads --corner tt --schematic` on the same commit. Three attempts at equal load
currents into equal loads are in doc/failures.md (Equal load currents and equal loads).

The stretch IIP3 row gates nothing. The IIP3 agreement row (bench iip3_agree) fits both two-tones at
-45, -40 and -35 dBm per tone, with the mixer loads, and refuses a slope more than 0.1 from 1 or 3.
At tt the transistors read +2.92 dBm with an IM3 slope of 3.07 and the model +3.69 dBm (clean CI runs
of commits 8e9e847 and b9a7f12, extracted core and bias). On commit e8a7e45 the transistors read
+2.89 dBm with a slope of 3.06, so the row reads 0.80 dB. The transistors' slope there is close to the limit: run as one deck with the
three levels in turn it read 3.13 and was refused (doc/failures.md). `make records` on the
netlists of commit 7801348 compares the model with the transistors at every corner, with the mixer
loads, on the highest level set clean for both: +0.76, -0.81, -0.05, -0.86 and -0.00 dB at tt,
ss_hot, ss_cold, ff_cold and ff_hot (`doc/records.md`).

The model rows come from the model bench, which builds the Verilog-A model's card at each corner
from block benches and runs the model through the same fixtures. The agreement row compares the
model with the extracted circuit. The datasheet (`doc/datasheet.md`) tags every figure model,
schematic or extracted, with the bench and corner that made it.

The schematic column comes from `signoff sim signoff/balun_lna.toml BENCH --corner CORNER --schematic`
for the ac, noise, sp and margins benches at the five corners. Those runs take lna_core from its
leaf netlists with junction areas and the top routes of spice/balun_lna_wires.spice, without the
core's estimated wire loads of spice/lna_core_wires.spice, because signoff supplies lna_core from
the library netlist and drops the definition in spice/lna_core.spice that instantiates them. They
therefore carry none of the core's wiring. The design is centred for the drawn wiring, so the
schematic's balance reads off-centre. The other rows were not run on the schematic for this commit.

lna_core (signoff/lna_core.toml) and bias_gm (signoff/bias_gm.toml) are each DRC clean in the kit's
KLayout deck and Magic's full rules and LVS matched, 41,771 um2 and 56,132 um2, and each catches its
planted layout fault in LVS. `signoff/crossings.toml` runs the short benches at three crossings of
the ranges (doc/crossings.md). The bias scheme, the layout of the reference and what the two layouts
cannot show of its tracking are in `doc/bias.md`, the balance under mismatch in `doc/mismatch.md` and
the per-device noise budget, before and after the last change of the core, in `doc/noise.md`. `make
plots` draws the gain, NF and S11 at the five corners (`doc/gain_nf_s11.png`) and the balance of the
mismatch samples (`doc/balance_hist.png`) from the last `signoff run signoff/balun_lna.toml`. Pictures
of the layouts are `layout/lna_core.png` and `layout/bias_gm.png`.

| lna_core | bias_gm |
|---|---|
| ![lna_core](layout/lna_core.png) | ![bias_gm](layout/bias_gm.png) |

## Commands

```
make run          # netlist every cell and run every bench once at the typical corner
make test         # what CI runs: netlists, layout, pytest, signoff run on each configuration, then signoff/pending
make layout       # draw lna_core and bias_gm with layout/lna_core.tcl and layout/bias_gm.tcl into build/layout
make sensitivity  # mismatch sensitivity table of the balance at tt, one run per device (not in CI)
make plots        # datasheet plots in doc/ from the signoff run of balun_lna in build/signoff (not in CI)
make model        # compile model/balun_lna.va with OpenVAF into build/model
make records      # model IIP3 over the band and P1dB, model and transistor IIP3 and P1dB at every corner, the IM3 at ff_hot with the bleeders linear, into doc/records.md (not in CI)
make noise-budget CORNER=ss_hot  # per-device noise budget at 400 and 864 MHz on the signoff netlists (not in CI)
make wired BENCH=noise CORNER=ss_hot  # a bench on the schematic with the drawn core's wiring added, the estimate of a resized core (not in CI)
```

Both targets make the Python environment in build/venv from the pinned packages of
`requirements.txt` when it is missing. `.ci/run` calls `make test`, and fails at once when ngspice,
xschem, magic, netgen, klayout, openvaf or the kit is missing.

## Sign-off

The project needs `signoff`, the sign-off tool of this team, on the PATH. It simulates the benches at
every corner of `signoff/balun_lna.limits.toml` and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the run
ends SIGNOFF OPEN at best.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN | input | single-ended RF, 50 ohm, DC-biased on chip near 0.27 V, needs an off-chip DC block (1 nF on the bench) |
| OUT_P, OUT_N | output | differential RF to the passive mixer, DC near VDD - 0.30 V and VDD - 0.57 V |
| EN | input | static enable, active high, CMOS levels to VDD |
| TRIM0, TRIM1 | input | static reference trim, binary, code 2 (TRIM1 high, TRIM0 low) nominal, steps of about 7% |
| VDD, VSS | supply | 1.62 to 1.98 V, ground |

Changed block ports against the plan:

- cg_boost has AMP (the boost amplifier's output) and BOOST (the input of the M_CG gate coupling), and
  lna_core keeps them as two ports, which balun_lna joins. The loop bench injects between them in
  `balun_lna_open`. cg_boost also takes VCAS_N for the amplifier's cascode.
- The core takes bias currents IB_CG and IB_AMP in place of the gate levels VG_CG and VG_AMP, because
  the replicas of M_CG and M_AMP sit in the core.
- The sink is a 400 ohm res_high_po, so no block carries a sink bias line.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: bias_gm, cg_boost, cs_bleed, cascode_load, gate_couple |
| spice | lna_core and balun_lna, with their estimated wire loads in separate files |
| benches | ngspice decks, the fixtures (pad and ESD, mixer load, pin drivers) and the command benches |
| balunlna | measurement code: AC gain and balance, mixed-mode S-parameters, NF and the per-device noise budget, flatness, loop gain, transient gain, start-up, model fitting and two-tone intercept |
| model | Verilog-A model of balun_lna, compiled by OpenVAF |
| tests | pytest, with the decks and data the tests keep in tests/cases, and the planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| layout | Magic Tcl scripts of lna_core and bias_gm, the core's LVS wrapper and pictures of the layouts |
| doc | datasheet, bias scheme, noise budget, mismatch, crossings, model records, design review table, design failures, plots |

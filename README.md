# pepbalun-lna

pepbalun-lna is an inductorless single-to-differential balun LNA for the RF input of a terrestrial and
cable digital-TV tuner, 48 to 864 MHz, on SKY130 1.8 V devices. It is a CG-CS noise-cancelling balun:
the common-gate input M_CG sets the 50 ohm match and its gm is boosted by a local inverting amplifier,
the common-source stage M_CS cancels M_CG's noise, and a bleeding transistor with a bleed resistor lets
M_CS run at N = 3 times the current that balance needs while both outputs see the same load. A
beta-multiplier constant-gm reference biases every stage, so every gain goes as R_L / R_REF.

The technique is that of "Wideband Balun-LNA Employing gm-Boosting Feedback Technique and CBLD Circuit
for Digital Televisions Tuner Application" (Section III, with its 2.8 V design point in Section IV), carried to a
1.62 V minimum supply.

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

Schematic figures from `signoff run signoff/balun_lna.toml` (schematic netlists of every block with
estimated wire loads, no layout). The typical column is at tt, 1.8 V, 27 C; the worst column is the worst
of the five locked corners. Rows that are not yet met stand in `signoff/pending`.

| Row | Limit | Typical | Worst, corner | Status |
|---|---|---|---|---|
| Differential gain from the pin, least in band | at least 13 dB | 17.02 dB | 14.61 dB, ss_hot | met |
| Gain distance from typical | at most 1.5 dB | 0 dB | 2.41 dB, ss_hot | open |
| S11, largest in band | at most -9 dB | -13.19 dB | -7.83 dB, ss_hot | open |
| NF, largest in band, 290 K source | at most 5.5 dB | 4.99 dB | 6.63 dB, ss_hot | open |
| Imbalance, 30 mismatch samples | at most 1 dB | 0.99 dB | 5.25 dB, ss_hot | open |
| Phase error, 30 mismatch samples | at most 5 deg | 2.07 deg | 4.07 deg, ss_hot | met |
| Rollet K, 1 MHz to 10 GHz | above 1 | 140.8 | 45.2, ff_hot | met |
| abs(delta), 1 MHz to 10 GHz | below 1 | 0.585 | 0.585, tt | met |
| Boost loop, least abs(1 + T) | at least 0.77 | 0.960 | 0.953, ss_cold | met |
| Supply power, no signal | at most 14 mW | 9.74 mW | (tt only) | met |
| Transient gain at 400 MHz after a ramp from zero | at least 13 dB | 17.32 dB | 15.07 dB, ss_hot | met |
| Start-up settling | at most 20 us | 7.55 us | 9.54 us, ss_cold | met |

The figures above are from the signoff run of the commit that carries this README; `make run` repeats
the typical column. The main curves at tt are in `doc/tt_gain_nf.png`, which `doc/plots.py` draws from
that run.

## Commands

```
make run     # netlist every cell and run every bench once at the typical corner
make test    # what CI runs: netlists, pytest, signoff run on each configuration, then signoff/pending
```

`.ci/run` makes a Python environment with the pinned packages of `requirements.txt` and calls
`make test`. It fails at once when ngspice, xschem, magic, netgen, openvaf or the kit is missing.

## Sign-off

The project needs `signoff`, the sign-off tool of this team, on the PATH. It simulates the benches at
every corner of `signoff/balun_lna.limits.toml` and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the run
ends SIGNOFF OPEN at best.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN | input | single-ended RF, 50 ohm, DC-biased on chip near 0.36 V, needs an off-chip DC block (1 nF on the bench) |
| OUT_P, OUT_N | output | differential RF to the passive mixer, DC near VDD - 0.3 V |
| EN | input | static enable, active high, CMOS levels to VDD |
| TRIM0, TRIM1 | input | static reference trim, binary, code 2 (TRIM1 high, TRIM0 low) nominal, steps of about 7% |
| VDD, VSS | supply | 1.62 to 1.98 V, ground |

Changed block ports against the plan:

- cg_boost has two more ports, AMP (the boost amplifier's output) and BOOST (the input of the M_CG
  gate coupling). lna_core joins them. The open forms `lna_core_open` and `balun_lna_open` keep them
  apart so that the loop bench can inject between them.
- The sink is a 330 ohm res_high_po, so no block carries a sink bias line.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: bias_gm, cg_boost, cs_bleed, cascode_load, gate_couple |
| spice | lna_core and balun_lna, with their estimated wire loads in separate files |
| benches | ngspice decks, the fixtures (pad and ESD, mixer load, pin drivers) and the command benches |
| balunlna | measurement code: AC gain and balance, mixed-mode S-parameters, NF, flatness, loop gain, transient gain, start-up |
| tests | pytest, with the decks and data the tests keep in tests/cases |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review table, design failures, plots |

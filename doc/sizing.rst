Sizing notes: tia_core
======================

``scout-zero size`` (``make size``) turns the designer's choices in design/tia.toml into build/design/tia.sizes.toml. It draws every device on the kit's grid, solves the core's DC point at every corner and supply from the gm/ID tables and the kit's rppd model, checks the headroom rules, and predicts the small-signal figures with a nodal model. The committed design/tia.sizes.toml must equal the rebuilt one, which signoff checks as a [[rebuilt]] view. Netlist and layout read the sizes file and nothing else.

The present choices reproduce the first hand sizing exactly, so the layout and the sign-off figures are those of the last run.

Choices
-------

.. list-table::
   :header-rows: 1

   * - choice
     - what it sets
   * - M1 to M4: l, and w or gm_id
     - a w is drawn as it stands in fingers of finger_width_um; a gm_id sizes the device at the typical point, rounded to whole fingers
   * - m1_current_ua, in_level_v
     - M1's current and IN's level at tt, 27 C and 1.2 V, so Rin = IN / I1
   * - bleed_share
     - the bleed's part of M1's current at tt; the bleed and R3 follow from the typical point
   * - m1_drain_above_in_v, vb2_below_vdd_v
     - the bias cell's model (below)
   * - R4, R5, R1, R2 in ohm, C1 and C2 in fF, every width
     - values at typ and 27 C, drawn to the nearest length_step_um
   * - rules
     - the headroom rules, today's core_op rows and M2's gate under VDD
   * - wiring
     - fF per net from the last extraction, with the run named

A missing, unknown or out-of-range choice fails with a one-line reason before anything is written.

DC solver
---------

The solver's unknown is IN. For a trial level it follows the core from the output side: the servo leaves no DC current in R1, so R2 carries IN / R2, which is M4's current and R5's. M4's VGS from the tables gives G4, R4 gives M3's current, M3's VGS gives S1, and R3 gives M2's current. The bias cell gives M1's drain, the bleed follows, and KCL at M1's drain against IN / Rin closes the loop. A coarse scan brackets the balance and a bisection finds it, and VB1 follows from M1's VGS at the end.

- Each MOS is looked up by width and current at its own VDS and VSB, so the body effect of M1, M2 and M4 is in the tables. The tables reach VSB = 0.6 V and VDS = 0.05 V for this reason.
- Each rppd is the kit's model: sheet resistance per corner over W + 0.012 um (the subcircuit's and the model's width offsets), with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2, plus 35 ohm um over W at each end with its own tc1rc of -950 ppm/K. The constants are read from the kit's model files. A 2 um wide rppd of 255.9 ohm at ss_slow (235 ohm at typ, 1.55 um long) is 15 % above its sheet value, which is finding DR13.
- cap_cmim is 1.5 fF/um2 at typ, 0.9 and 1.1 times that at bcs and wcs, plus 40 aF/um of perimeter.

VB2 comes from the bias cell, which is not drawn yet. We model it as a cell that sets VB2 so that M1's drain sits m1_drain_above_in_v (0.217 V, today's figure at tt) over IN, and whose output cannot rise above VDD less vb2_below_vdd_v (0.1 V). At 1.08 V the ceiling holds VB2 at 0.98 V at tt, ss_slow and ss_cold, and M1's drain headroom shrinks to 0.152 V at ss_cold. That is finding DR14 in numbers: the rule on M2's gate is held by the ceiling, and its cost shows in M1's headroom. The benches still hold VB2 at a fixed 1.05 V until the bias cell exists, so the signoff figure core_m1_headroom differs from the solver's.

The solver runs at the five locked corners at 1.08, 1.2 and 1.32 V and refuses a sizing whose rule fails at any of them, naming the rule, the node, the corner and the supply. It also runs the crossings fast and hot at low supply (ff, typ passives, 85 C, 1.08 V) and passives against transistors (ss with rppd and cmim bcs, ff with them wcs, each at 0 and 85 C and at every supply). A crossing that misses a rule is printed and written into the sizes file, and stands in signoff/pending. Today's sizing misses two, both at ss with bcs passives and 0 C: M1's drain headroom of 0.146 V at 1.08 V, and a stage-1 output of 0.753 V at 1.32 V.

Small-signal and noise model
----------------------------

``scout_zero.smallsignal`` stamps the core at a solved point into a nodal admittance matrix of six nodes (IN, D1, S1, G4, F, OUT), with VDD, VSS, VB1 and VB2 as AC ground. The servo is slow enough to leave out above 1 MHz.

- Each MOS is gm, gmb and gds, with cgs and cgd including the overlaps, cgb, the drain and source junctions, and a drain noise current of sid plus sfl / f, all from the tables at its own bias.
- Each rppd is its resistance at the corner with 4kT/R, and the kit's body capacitance at each end.
- C1 and C2 at their corner values, Cpd, 50 fF on OUT, and on request the wiring capacitance of each net to ground. The extraction also couples nets to each other, and the model counts those capacitors as to ground.

It prints Z at 10 MHz, the bandwidth as the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB, the peaking above the 10 MHz gain, retention and the input noise averaged from 1 MHz to 1 GHz. The frequency grids follow the benches: 100 points a decade from 100 kHz to 20 GHz for ac and 200 points a decade for noise. An optional pole after the core that does not depend on Cpd stands for the differential stage.

Comparison with ngspice
-----------------------

The figures below come from the functions of commit 07cdc4e, run by hand with the tests' helpers (tests/test_sizing.py and tests/test_smallsignal.py). The solver holds VB2 at 1.05 V, as the benches do, and the model leaves out the wiring, as the schematic does.

DC point against ngspice .op of the rendered core with the servo stand-in (limits 15 mV and 3 %):

.. list-table::
   :header-rows: 1

   * - corner, supply
     - node or branch
     - solver
     - ngspice
     - error
   * - tt, 1.2 V
     - IN, D1, S1, G4, OUT, VB1
     - 0.2499, 0.4667, 0.6754, 0.7839, 1.0505, 0.8164 V
     - 0.2499, 0.4668, 0.6754, 0.7838, 1.0505, 0.8163 V
     - 0.1 mV at most
   * - tt, 1.2 V
     - Rin, bleed, R3, R4, R5
     - 285.66, 156.21, 129.45, 178.52, 248.90 uA
     - 285.62, 156.19, 129.46, 178.54, 248.77 uA
     - 0.05 % at most
   * - ss_cold, 1.32 V
     - IN, D1, S1, G4, OUT, VB1
     - 0.2978, 0.4112, 0.7232, 0.9145, 1.1418, 0.9572 V
     - 0.2977, 0.4113, 0.7232, 0.9142, 1.1419, 0.9558 V
     - 1.4 mV at most (VB1)
   * - ss_cold, 1.32 V
     - Rin, bleed, R3, R4, R5
     - 311.52, 176.91, 134.61, 159.16, 271.34 uA
     - 311.48, 176.90, 134.60, 159.26, 271.22 uA
     - 0.06 % at most
   * - ss_slow
     - rppd 2 x 1.55 um alone
     - 255.87 ohm
     - 255.87 ohm
     - under 0.001 %

Small-signal model against core_ac and core_noise on the schematic (limits 0.3 dB, 8 % and 8 %):

.. list-table::
   :header-rows: 1

   * - corner
     - Cpd
     - Z model / ngspice (dBOhm)
     - bandwidth model / ngspice (MHz)
     - noise model / ngspice (pA/rtHz)
   * - tt
     - 0.5 pF
     - 62.971 / 62.979
     - 2669.9 / 2708.7 (-1.4 %)
     - 7.874 / 7.870 (0.0 %)
   * - tt
     - 1.0 pF
     - 62.971 / 62.978
     - 1946.5 / 1974.3 (-1.4 %)
     - 9.579 / 9.579 (0.0 %)
   * - ss_slow
     - 0.5 pF
     - 62.927 / 62.936
     - 2127.7 / 2153.2 (-1.2 %)
     - 8.877 / 8.868 (+0.1 %)
   * - ss_slow
     - 1.0 pF
     - 62.927 / 62.935
     - 1497.7 / 1516.6 (-1.2 %)
     - 11.327 / 11.326 (0.0 %)
   * - ff_hot_low
     - 0.5 pF
     - 60.709 / 60.770
     - 2041.4 / 2087.1 (-2.2 %)
     - 9.655 / 9.653 (0.0 %)
   * - ff_hot_low
     - 1.0 pF
     - 60.709 / 60.768
     - 1402.1 / 1435.3 (-2.3 %)
     - 11.773 / 11.789 (-0.1 %)

The model reads 1 to 2 % slow. We have not traced the difference. The model leaves out the non-reciprocal parts of PSP's capacitance matrix and the gate resistance, which are candidates.

Beside the extracted core
-------------------------

``scout-zero model --beside build/signoff/tia/spec/values.csv`` prints the model with the wiring of design/tia.toml beside signoff's extracted figures at tt. signoff's report.json keeps only each row's worst figure, so the per-corner figures are read from spec/values.csv in the same folder. The table gates nothing. The extracted figures are from the signoff run at commit ea37df5, and the model is that of commit 07cdc4e with the bias cell's VB2, which is 1.05 V at tt as in the benches.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - extracted
     - error
   * - Z at 0.5 pF
     - 62.97 dBOhm
     - 63.21 dBOhm
     - -0.24 dB
   * - bandwidth at 0.5 pF
     - 2261 MHz
     - 2055 MHz
     - +10.0 %
   * - bandwidth at 1.0 pF
     - 1723 MHz
     - 1547 MHz
     - +11.3 %
   * - retention
     - 0.762
     - 0.753
     - +1.2 %
   * - peaking at 0.5 / 1.0 pF
     - 1.35 / 0.90 dB
     - 1.23 / 0.74 dB
     - +0.13 / +0.16 dB
   * - noise at 0.5 / 1.0 pF
     - 7.94 / 9.67 pA/rtHz
     - 8.13 / 10.26 pA/rtHz
     - -2.3 / -5.7 %

Lumped wiring recovers about half of the bandwidth the extraction loses (2670 on the schematic, 2261 in the model, 2055 extracted at 0.5 pF). The rest is the series resistance of the wiring and the couplings between nets, which the model puts to ground. The study of the next issue should read its bandwidth and noise margins with that in mind.

Speed
-----

``make bench-model`` times the model on 1,000 designs around the chosen one (IN level and M1 current within 5 %, C2 within 20 %, fixed seed), each at five corners with its DC point, ac and noise at two Cpd, against ngspice for the first ten (op, ac at both Cpd and noise at both Cpd on the schematic, at each corner). The figures are in doc/ci.rst.

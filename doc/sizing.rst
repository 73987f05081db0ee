Sizing notes: tia_core
======================

``scout-zero size`` (``make size``) turns the designer's choices in design/tia.toml into build/design/tia.sizes.toml. It draws every device on the kit's grid, solves the core's DC point at every corner and supply from the gm/ID tables and the kit's rppd model, checks the headroom rules, and predicts the small-signal figures with a nodal model. The committed design/tia.sizes.toml must equal the rebuilt one, which signoff checks as a [[rebuilt]] view. Netlist and layout read the sizes file and nothing else.

The first choices reproduced the first hand sizing exactly, so the solver and the model could be compared with the sign-off of that layout. The present choices are the point picked by the retention and noise study below.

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
   * - m1_drain_above_in_v, vb2_below_vdd_v, replica_w, replica_ua
     - the bias cell's model (below)
   * - sink: w, l, degeneration_ohms, degeneration_w, photocurrent_ua
     - the photocurrent sink at IN, modelled for its headroom only
   * - tia_stage: pair, tail mirror, loads, output capacitors
     - the differential stage behind the core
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

- Each MOS is looked up by width and current at its own VDS and VSB, so the body effect of M1, M2 and M4 is in the tables. The tables reach VSB = 0.75 V and VDS = 0.05 V for this reason.
- Each rppd is the kit's model: sheet resistance per corner over W + 0.012 um (the subcircuit's and the model's width offsets), with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2, plus 35 ohm um over W at each end with its own tc1rc of -950 ppm/K. The constants are read from the kit's model files. A 2 um wide rppd of 255.9 ohm at ss_slow (235 ohm at typ, 1.55 um long) is 15 % above its sheet value, which is finding DR13.
- cap_cmim is 1.5 fF/um2 at typ, 0.9 and 1.1 times that at bcs and wcs, plus 40 aF/um of perimeter.

VB2 comes from the bias cell, which is not drawn yet. We model it as a replica of M2, replica_w (4 um) wide at M2's length, carrying replica_ua (14 uA, M2's current density at 1.32 V) with its source m1_drain_above_in_v (0.19 V) over IN. Its gate is VB2, and the cell's output cannot rise above VDD less vb2_below_vdd_v (0.1 V). VB2 therefore follows IN, which follows VDD through the servo. At 1.08 V the ceiling holds VB2 at 0.98 V at ss_cold and M1's drain sits 0.196 V over IN there (design/tia.sizes.toml). That is finding DR14 in numbers: the rule on M2's gate is held by the ceiling, and its cost shows in M1's headroom. The benches carry the same replica (benches/bias_standin.inc). In a run by hand of core_op on the schematic against the solver, with the sizes of commit 3d838fd, the two agreed within 2.5 mV on every node at all fifteen corner and supply points.

A VB2 that tracks VDD one for one was tried first. Of 14,000 random designs around the first core, none passed the rules: the stack between IN and the stage-1 output is about 0.3 V, and a VB2 that moves 0.24 V over the supply range starves M2 at 1.32 V or M1 at 1.08 V.

The photocurrent sink at IN is not drawn either. It takes the whole average photocurrent, so the core's DC point is the same at 0 and at 50 uA, and only the sink's own headroom changes. The solver checks it at 50 uA as IN less the drop on its degeneration less the sink's VDSAT (sink_margin_v, at least 0 V). The present sink of 40 / 0.5 um over 1 kOhm keeps 0.015 V of that margin at ss_slow and 1.08 V, its least, and 0.045 V at ss_cold and 1.08 V.

The solver runs at the five locked corners at 1.08, 1.2 and 1.32 V and refuses a sizing whose rule fails at any of them, naming the rule, the node, the corner and the supply. It also runs the crossings fast and hot at low supply (ff, typ passives, 85 C, 1.08 V) and passives against transistors (ss with rppd and cmim bcs, ff with them wcs, each at 0 and 85 C and at every supply). A crossing that misses a rule is printed and written into the sizes file, and stands in signoff/pending. The first sizing missed two, both at ss with bcs passives and 0 C. The chosen sizing misses none.

Small-signal and noise model
----------------------------

``scout_zero.smallsignal`` stamps the core at a solved point into a nodal admittance matrix of six nodes (IN, D1, S1, G4, F, OUT), with VDD, VSS, VB1 and VB2 as AC ground. The servo is slow enough to leave out above 1 MHz.

- Each MOS is gm, gmb and gds, with cgs and cgd including the overlaps, cgb, the drain and source junctions, and a drain noise current of sid plus sfl / f, all from the tables at its own bias.
- Each rppd is its resistance at the corner with 4kT/R, and the kit's body capacitance at each end.
- C1 and C2 at their corner values, Cpd, 50 fF on OUT, and on request the wiring capacitance of each net to ground. The extraction also couples nets to each other, and the model counts those capacitors as to ground.

It prints Z at 10 MHz, the bandwidth as the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB, the peaking above the 10 MHz gain, retention and the input noise averaged from 1 MHz to 1 GHz. The frequency grids follow the benches: 100 points a decade from 100 kHz to 20 GHz for ac and 200 points a decade for noise. An optional pole after the core that does not depend on Cpd stands for the differential stage.

Comparison with ngspice
-----------------------

The figures below are those of the first sizing (M1 of 40 um), from the functions of commit 07cdc4e, run by hand with the tests' helpers (tests/test_sizing.py and tests/test_smallsignal.py). The solver held VB2 at 1.05 V, as the benches did then, and the model leaves out the wiring, as the schematic does. The same tests hold the chosen sizing to the same limits in every CI run.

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

Retention and noise study
-------------------------

The study decides the design point of the block on the model. The first core missed retention at ss_slow and ff_hot_low (0.737 and 0.722) and its noise there (12.09 and 12.55 pA/rtHz with 1.0 pF, signoff run at commit 7f46122).

The differential stage
~~~~~~~~~~~~~~~~~~~~~~

``scout_zero.smallsignal.stage_point`` models the pair from the tables at each corner. The mirror's diode M8 sets the gate of the tail M7, whose current follows from the tables at the pair's source level. Each side's gm, gds and capacitances come from the tables at half the tail current. The gain is gm times the load rppd in parallel with the pair's own output resistance, and the pole is set by that resistance and the output capacitance (the cmim at its corner, 50 fF of load, the drain junction, cgd and the load's body capacitance), so it tracks rppd and cmim. The input capacitance on the core output is Cgs/2 plus cgb plus the Miller part of Cgd. The pair's input-referred noise is 2 (sid + 4kT/R) / gm^2 with its flicker part, referred to IN through the core's transimpedance.

The block is the core with the pair's input capacitance on OUT in place of the 50 fF, times the pair's gain and pole. Its noise adds, in power, the core's, the pair's, and 1.12 pA/rtHz for the offset loop (1.0) and the dummy core (0.5) of the noise budget, which are not drawn yet.

Against ngspice on the schematic of tia_stage at tt with both inputs at 1.05 V (tests/test_smallsignal.py), the model gave a tail of 1151.8 uA against 1152.2 uA, a gain of 2.366 against 2.367 and a pole of 1.897 GHz against 1.894 GHz, run by hand at commit 3d838fd. The first version of the model left out the pair's output resistance and read 2.93 for the gain.

Sweeps
~~~~~~

The point was found by random searches on the model around the first core, first by scripts run by hand and then by the same search as a command, ``scout-zero study``, which draws designs evenly from the ranges of scout_zero.study with a fixed seed and scores each at every locked corner and supply. It varies M1's current (180 to 400 uA), its width (40 to 140 um), the IN level (0.21 to 0.30 V), the bleed's share, M2, M3, M4, R4, R2 and R1 at the same flat gain, C1, C2 and the stage's output capacitor. The wiring of IN and D1 moves with M1's width as the two extracted layouts show.

``scout-zero study --designs 10000 --seed 11`` with the code of commit b7f4363, on the wiring of the extraction at commit 3d838fd:

- 3636 designs had a DC point at every corner and supply, 585 passed every rule, and 150 also met retention of 0.80, 1.0 GHz at 0.5 pF at ss_slow, 1.5 dB of peaking and 1.3 mA.
- The least core noise at 1.0 pF at the worst corner over all 3636 was 10.42 pA/rtHz, whatever the rules. The best of the 150 read 10.65, against 10.87 for the chosen core on the same model. It turned up after the chosen core had been laid out and signed off, and 0.2 pA/rtHz does not reach the target.
- A pole after the core that does not depend on Cpd carries retention, as the plan expected: most of the 150 hold 0.83 to 0.86 at their worst corner.

The earlier searches by hand, on the wiring of the first layout, found the same floor: of 14,000 designs with a fixed stage none went below 10.25 pA/rtHz.

``make plots`` draws two of these sweeps on the chosen point (doc/plots/retention.png, doc/plots/noise.png, generated by scout_zero.plots with the wiring of the last extraction): retention against the stage's pole at ss_slow for four values of C2, and the core's noise against M1's current for three IN levels.

- Retention stays above 0.80 for every pole from 0.77 to 2.79 GHz at ss_slow and every C2 from 40 to 85 fF. At the chosen 150 fF on each output (1.64 GHz) it is 0.840 with the chosen C2 of 55 fF, and it rises as the pole falls or C2 shrinks.
- The core's noise has a shallow minimum over M1's current: 10.87 pA/rtHz at the chosen 205.5 uA, 10.70 at 233 uA, where M1's headroom at ff_hot_low and 1.32 V falls to 0.149 V and the solver refuses the point. A lower IN level fails the input-level rule at 1.08 V, and a higher one fails M1's headroom or finds no DC point.

Input-stage variants
~~~~~~~~~~~~~~~~~~~~

Both variants aim at more voltage across Rin, the bleed and R3, whose noise goes as their current over their drop.

- A level shift between the stage-1 output and M3's gate would let the stage-1 output sit lower and R3 drop more. It fails on headroom in the model. The stage-1 output is pinned at one VGS of M3 (0.53 to 0.66 V), M1's drain must sit at least 0.15 V above IN, and the room left for M2 is already as small as 0.084 V at ff_hot_low and 1.32 V. Any shift that raises R3's drop takes it from M2.
- Without the cascode (scout_zero.variants), M1's drain is the stage-1 output, R3 carries all of M1's current and the bleed goes. IN can then rise, since M1 needs only its own VDS below the stage-1 output. On the model at ss_slow with 1.0 pF this core gave 11.22 pA/rtHz against 10.87 for the chosen one, and the block's bandwidth at 0.5 pF fell to 800 MHz against 1204 MHz, because halving stage 1's load halves the loop gain A. In ngspice on the schematic at ss_slow (core_ac and core_noise, run by hand at commit 3d838fd) it gave 10.99 pA/rtHz against 10.35, 967 MHz against 1673 MHz at 0.5 pF and 60.40 dBOhm against 61.87. It fails on noise and bandwidth both.

The chosen point
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - choice
     - first core
     - chosen
   * - M1
     - 40 um
     - 120 um (60 fingers)
   * - M1's current, IN level at tt
     - 285.7 uA, 0.25 V
     - 205.5 uA, 0.254 V
   * - bleed's share
     - 0.547
     - 0.567
   * - M2, M3, M4
     - 20, 4, 30 um
     - 32, 8, 50 um
   * - R4, R5, R1, R2
     - 2331, 601, 2896, 1004 ohm
     - 1650, 460, 2613, 1184 ohm
   * - C1, C2
     - 24.6, 100.4 fF
     - 50, 55 fF
   * - VB2
     - fixed 1.05 V in the benches
     - replica of M2, 0.19 V over IN, at most VDD less 0.1 V
   * - stage
     - ideal pole in exploratory runs
     - pair of 40 um, 1.15 mA tail at tt, 444 ohm loads, 150 fF on each output

Wider M1 at lower current density raises gm1 for the same current, a longer Rin and a larger R1 and R2 lower the resistor noise, and the larger C1 with the stage's pole keeps peaking down while the stage carries retention.

Attempts on the noise target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study's target for the core after extraction is 10.7 pA/rtHz with 1.0 pF at every corner, and with the stage 11 for the block. Neither is met.

.. list-table::
   :header-rows: 1

   * - attempt
     - core noise, 1.0 pF, extracted (pA/rtHz)
     - retention, extracted
     - run
   * - first core, VB2 fixed at 1.05 V
     - 12.09 at ss_slow, 12.55 at ff_hot_low
     - 0.737 and 0.722
     - signoff at commit 7f46122 and at commit 62dc710
   * - chosen core with C1 of 46 fF and C2 of 60 fF, VB2 fixed at 1.05 V
     - 12.02 at ss_slow, 12.72 at ff_hot_low, where the fixed VB2 put M2 in triode
     - 0.799
     - signoff of the layout at commit 91ea30c
   * - chosen core with C1 of 50 fF and C2 of 55 fF, VB2 from the replica
     - 11.71 at ss_slow, 11.42 at ff_hot_low
     - 0.800 alone, 0.831 with the stage
     - signoff at commit 3d838fd
   * - cascodeless variant
     - 10.99 on the schematic at ss_slow, against 10.35 for the chosen core
     - not extracted
     - ngspice by hand at commit 3d838fd
   * - drawn support cells and wiring levers, M3 of 12 um
     - 11.16 at ss_slow
     - 0.805 alone (core_retention)
     - signoff at commit a29875f
   * - the same with M3 of 8 um and R4 of 1650 ohm, for M2's drain room
     - 11.31 at ss_slow; the block 11.77
     - 0.798 alone, 0.843 for the block
     - signoff at commit 310d825

The target is out of reach in this input stage for three reasons. Rin, the bleed and R3 add noise as their current over their drop, and the drop is capped by the stack at ss, 0 C and 1.08 V, where the bias cell's ceiling and the photocurrent sink's headroom hold IN near 0.22 V. No design of the sweeps reached 10.25 pA/rtHz on the model, whatever its rules. And a wider M1 brings its own wiring: the extracted IN and D1 nets grew by 0.21 and 0.23 fF per um of M1 between the layouts of 40 and 120 um, and the model, which puts that wiring to ground, reads 6 to 7 % under the extraction. The block's predicted noise is 11.98 pA/rtHz at ss_slow (the extracted core, the stage's 2.27 from the model and the budget's 1.12), under the specification's 12. Both targets stand in signoff/pending with these figures.

The model beside the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Predictions of design/tia.sizes.toml (wiring of the extraction at commit 3d838fd) against the signoff run at commit 3d838fd, model / extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - core BW 0.5 pF (MHz)
     - core retention
     - core noise 1.0 pF (pA/rtHz)
     - block BW 0.5 pF (MHz)
     - block retention
   * - tt
     - 1748 / 1573 (+11.1 %)
     - 0.807 / 0.803 (+0.6 %)
     - 9.06 / 9.69 (-6.5 %)
     - 1492 / 1391 (+7.3 %)
     - 0.852 / 0.833 (+2.3 %)
   * - ss_slow
     - 1389 / 1245 (+11.5 %)
     - 0.801 / 0.800 (+0.1 %)
     - 10.87 / 11.71 (-7.2 %)
     - 1204 / 1103 (+9.2 %)
     - 0.840 / 0.831 (+1.0 %)
   * - ss_cold
     - 1584 / 1411 (+12.3 %)
     - 0.811 / 0.807 (+0.4 %)
     - 8.97 / 9.61 (-6.7 %)
     - 1372 / 1250 (+9.8 %)
     - 0.844 / 0.833 (+1.4 %)
   * - ff_fast
     - 2052 / 1838 (+11.6 %)
     - 0.816 / 0.806 (+1.2 %)
     - 8.24 / 8.80 (-6.3 %)
     - 1727 / 1617 (+6.8 %)
     - 0.870 / 0.840 (+3.5 %)
   * - ff_hot_low
     - 1458 / 1325 (+10.1 %)
     - 0.814 / 0.809 (+0.7 %)
     - 10.67 / 11.42 (-6.6 %)
     - 1302 / 1201 (+8.4 %)
     - 0.849 / 0.838 (+1.4 %)

The model reads the bandwidth 7 to 12 % high and the noise 6 to 7 % low against the extraction, steadily over the corners, while retention agrees within 3.5 %. Its transimpedance reads 0.4 to 0.7 dB low. The lumped wiring misses the series resistance of the nets and their couplings, and the model leaves out M1's gate and wiring resistance, whose noise sits at a common-gate input's gate.

Support cells
-------------

The bias cell and core_support are sized by their own modules, scout_zero/bias.py and scout_zero/support.py, from the tables [bias] and [core_support] of design/tia.toml. ``scout-zero size`` writes their devices into the sizes file beside the core's.

- The bias cell's RS is solved at tt, 27 C and 1.2 V with the same model of the beta multiplier that gives the reference current at every other point (below), so that MN2's branch carries reference_ua, 10.4 uA. The sizes file lists the reference current with every DC point (7.5 uA at ss_cold and 1.08 V to 15.6 uA at ff_hot_low and 1.32 V). RH is shift_v over that current, and the stage's reference is stage_ua, ten times it.
- core_support's MD1 is sized at tt from M1's cgs and cgd in the tables so that VB1's share of IN, Cgs1 / (Cgs1 + Cgd1 + Cd), is k_typical (1 %) with the three MIM units counted at typ. The solver then computes k at every corner and supply with the MIM at its corner, refuses a sizing above k_max (2 %) and writes k into the sizes file. A first choice of 1.6 % at tt was refused at ff_fast with 2.02 %.
- The sink's replica resistor RR1 is replica_ratio times Rin scaled by M1's width over MR1's. The ratio puts the replica's source a few mV above IN at zero light, because MR1's drain sits at VDD and its VGS is lower than M1's.
- The OTAs' devices are fixed sizes in scout_zero.support. Their mirror lengths set the loop speeds in doc/tia.rst.

The solver still takes VB2 from its replica model (m1_drain_above_in_v over IN, under vb2_below_vdd_v) and writes the drawn chain's VB2 beside each point (``vb2_drawn_v``). The drawn chain is MRB1 following VB1, RH's level shift and MRB2. RH's shift is the reference current times RH, and it grows with temperature, with supply and at wcs rppd, while M2's drain, the stage-1 output, sits near one VGS of M3, which is lowest at fast and hot corners. MRB2's gate therefore sits on a divider of equal rppd units, two from its drain (RDA) over eight to its source (RDB), so that MRB2 adds 1.25 times its own VGS, which falls with temperature, and RH carries only shift_v, 0.083 V at tt. scout_zero.bias solves MRB2's VGS where its own current and the divider's add up to MP5's. With M3 at 8 um the stage-1 output sits higher as well. In the signoff run at commit 310d825 M1's drain sits 0.153 to 0.193 V over IN at the five locked corners (core_m1_headroom), and m1_drain_above_in_v, the replica's stand-in for it, is 0.19 V.

scout_zero.bias models the beta multiplier with the PMOS mirror's drain voltages and MN2's drain at VDD less MP1's VSG. The first version held MN2's drain at 0.5 V, read the reference current 4 % off and sized RS with that model, so the choices asked for 10 uA while the drawn cell carried 10.4 uA. RS is now solved with the full model and the choices name the 10.4 uA that the cell carries, so the drawn sizes did not change. Now tests/test_sizing.py holds the reference current and the stage's 100 uA output to ngspice within 3 % at tt and 1.2 V and at ss_cold and 1.08 V (0.1 % and 0.7 % at the sizes of this note), and the drawn chain's VB2 to ngspice within 15 mV at tt and 1.2 V and at ss_cold and 1.08 V (2.7 and 8.9 mV apart at commit 310d825). At ff_hot_low and 1.32 V the chain's model reads 16 mV high, because the gate leakage of MD2 and M2 at 85 C drops VB2 across the filter's long PMOS, which the model leaves out; that point is a listed miss. The solver's point against ngspice .op of the three drawn cells is within 15 mV on every node at tt and 1.2 V. At ss_cold and 1.08 V VB2 is 43 mV and D1 37 mV apart (commit 310d825), because the solver's replica model is not the drawn chain. That case is a listed miss of the same test file and stands in signoff/pending.

Noise split of the core
~~~~~~~~~~~~~~~~~~~~~~~

Share of the input noise power at ss_slow with 1.0 pF, from ngspice's per-device noise summary (``noise ... 1``) of signoff's core_noise deck, the extracted devices grouped by reading the nets of the extracted netlists. Before: the extracted core with the ideal servo and the replica stand-in, 11.71 pA/rtHz (commit 53d48cd, the plan's table). With the support cells: the extracted tia_core, core_support and bias, 12.30 pA/rtHz (signoff run at commit d178cc3, the deck run again by hand with the summary on). With the wiring levers: IN, VB1 and VB2 strapped wide and M2 abutted to M1 (doc/layout.rst), 11.40 pA/rtHz (signoff run at commit c3b86ee, the same way). With the decoupling strapped: VB1, VB2, VDD and VSS strapped wide in core_support with parallel vias to the MIM top plates (doc/layout_core_support.rst), 11.16 pA/rtHz (signoff run at commit a29875f, the same way).

.. list-table::
   :header-rows: 1

   * - source
     - before
     - with the support cells
     - with the wiring levers
     - with the decoupling strapped
   * - M1 channel noise
     - 37.5 %
     - 36.8 %
     - 42.6 %
     - 44.2 %
   * - Rin
     - 10.7 %
     - 8.9 %
     - 10.5 %
     - 11.0 %
   * - R3
     - 10.1 %
     - 9.6 %
     - 9.8 %
     - 10.3 %
   * - M2
     - 10.0 %
     - 10.8 %
     - 10.6 %
     - 10.8 %
   * - wiring in tia_core: IN, VB1, D1
     - 9.8 % (5.7, 3.2, 0.8)
     - 9.6 % (5.6, 3.1, 0.9)
     - 1.2 % (0.7, 0.35, 0.15)
     - 1.2 % (0.7, 0.35, 0.15)
   * - wiring in core_support: VDD and VSS of the decoupling, VB1, VB2
     - none
     - 3.8 % (1.4, 0.8, 1.1, 0.5)
     - 4.2 % (1.5, 1.0, 1.3, 0.5)
     - 0.7 % (0.16, 0.16, 0.25, 0.10)
   * - bleed
     - 6.4 %
     - 5.7 %
     - 6.0 %
     - 6.2 %
   * - R5, R1, R2, R4
     - 10.4 %
     - 9.3 %
     - 9.9 %
     - 10.4 %
   * - M3, M4
     - 3.1 %
     - 3.8 %
     - 3.6 %
     - 3.7 %
   * - other wiring of tia_core
     - not split
     - 1.7 %
     - 1.5 %
     - 1.6 %
   * - devices of core_support and bias (MD1, MK, the OTAs' inputs, the bias)
     - none
     - 0.2 %
     - 0.2 %
     - 0.2 %

The devices of the support cells add almost nothing. Drawing them cost 10 % of noise power, in M1 and M2 and in the wiring of the decoupling: with VB1 held by its decoupling and not by a source, M1's gate follows IN by k, and the resistance in series with the decoupling lets it follow further at high frequency. The wiring levers then took back 14 % of the power, almost all of it from the IN and VB1 straps of tia_core, and strapping the decoupling inside core_support (its resistance to the MIM top plates from 22 to 26 ohm down to 6 to 7 ohm, to MD1's gate from 8.9 to 1.5 ohm) took back another 4 %. Wiring now carries under 3 % of the power, and M1's share is what grew: its gate follows IN by k through the finite decoupling.

Attempts on the target of 11.2 pA/rtHz for the core with its support cells at every corner:

.. list-table::
   :header-rows: 1

   * - attempt
     - noise at ss_slow, 1.0 pF
     - run
   * - support cells drawn, core_support as schematic beside the extracted core
     - 11.97
     - signoff run at commit a5875eb
   * - core_support laid out and extracted
     - 12.30
     - signoff run at commit d178cc3
   * - wiring levers in tia_core
     - 11.40
     - signoff run at commit c3b86ee
   * - decoupling strapped in core_support
     - 11.16, the worst of the five corners and both capacitances (met)
     - signoff run at commit a29875f

tia_front
---------

The cells added in tia_front are sized by their own modules from design/tia.toml, and ``scout-zero size`` writes them into the sizes file with the others.

- scout_zero.stage: the pair of pair_w a side, drawn as two units of half its fingers each (M5a, M5b, M6a, M6b) and one dummy finger at each end, the tail M7 and the reference M8, the loads and the output capacitors. It refuses a load whose two ends (35 ohm um over W each at the kit's values) exceed 3 % of load_ohms, and a pair that does not split into two units of whole fingers. At 6 um the ends are 2.6 % of 444 ohm.
- scout_zero.dummy_filter: ten MIM units, the first ones of unit_w x unit_l to VDD. Their count is the core output's supply gain at tt from the model times ten, rounded, and the units to VSS are shortened so that the VDD share of the capacitance equals that gain (0.637 with the refined model, six units of 20 x 30 um and four of 20 x 25.7 um). RF then sets corner_mhz on the whole capacitance, and the module refuses a corner outside lowest_mhz to highest_mhz at any pairing of the passive corners and the locked temperatures (1.23 to 1.86 MHz against 1 to 5 MHz).
- scout_zero.dummy_input: CDUM, a MIM of ff (500 fF) at width w.

The stage's output capacitors were first sized at cap_ff = 150 fF from the study. On the extracted block the bandwidth at 0.5 pF and ss_slow read 1010 MHz, against the plan's 1.0 GHz there, because the stage's own wiring and OUTM's lower both of the block's poles. Runs of that corner's front_ac deck with CL scaled in the extracted netlist gave 1036, 1053 and 1070 MHz at 8.4, 7.4 and 6.4 um of length, with retention 0.840, 0.835 and 0.831. We took cap_ff = 115 fF (7.6 um), and the next signoff run read 1084 MHz and 0.845 there.

Noise split of the block
~~~~~~~~~~~~~~~~~~~~~~~~

Share of the input noise power of the extracted tia_front at ss_slow with 1.0 pF, 11.55 pA/rtHz, from ngspice's per-device noise summary of signoff's front_noise deck (signoff run at commit 11584dc, the deck run again by hand with the summary on). The devices of the flat extraction were grouped by reading the nets of each device, and each wire resistor by its net. The core's column is the last one of the table above (11.16 pA/rtHz, the core's deck at commit a29875f).

.. list-table::
   :header-rows: 1

   * - source
     - core, 11.16
     - tia_front, 11.55
   * - M1 channel noise
     - 44.2 %
     - 41.5 %
   * - Rin
     - 11.0 %
     - 10.1 %
   * - R3
     - 10.3 %
     - 9.6 %
   * - M2
     - 10.8 %
     - 10.2 %
   * - bleed
     - 6.2 %
     - 5.8 %
   * - R5, R1, R2, R4
     - 10.4 %
     - 9.6 %
   * - M3, M4
     - 3.7 %
     - 3.5 %
   * - differential stage (pair, tail, loads)
     - none
     - 3.6 %
   * - dummy filter resistor RF
     - none
     - 0.11 %
   * - dummy core and its support cell
     - none
     - 0.04 %
   * - devices of the main support cell and the bias
     - 0.2 %
     - 0.2 %
   * - wiring of VB1 (both cells and the block's strap)
     - 0.6 %
     - 1.8 %
   * - wiring of IN
     - 0.7 %
     - 0.7 %
   * - wiring of VDD and VSS (cells and the block's rails)
     - 0.3 %
     - 1.7 %
   * - wiring of OUTM and DF into the pair
     - none
     - 0.9 %
   * - other wiring (D1, S1, F, G4, VB2, the stage)
     - 1.8 %
     - 0.8 %

The stage adds 2.2 pA/rtHz in quadrature, as the model's 2.23 predicted, and the dummy path together stays under 0.5 pA/rtHz, inside the budget's 0.4 for the dummy core and 0.8 for the loop with RF. The block's own wiring costs more than the budget allowed for: VB1's path to its decoupling, the supply rails and the wires into the pair's inputs. The first assembly's wiring carried 9.0 % of the power, and with via arrays on every landing, a wider VB1 strap and IN labelled on the core's own trunk it carries 5.8 %.

With the offset loop
~~~~~~~~~~~~~~~~~~~~

The same split for the extracted tia beside tia_front, both at ss_slow with 1.0 pF in the signoff run at commit 8e1703f (11.604 and 11.551 pA/rtHz). Each deck was run again by hand with ngspice's per-device summary, and the input-referred power of each source was integrated from 1 MHz to 1 GHz with the trapezoid rule on the deck's grid, which reads the totals 0.6 % low (11.54 and 11.49). The groups were labelled by reading the nets of each device of the flat extraction: a device with an ocl net or a low-pass unit belongs to ocl, RX is the rppd between VDD and DF, RF the one between the dummy core's output and DF, and each wire resistor goes with its net.

.. list-table::
   :header-rows: 1

   * - source
     - tia_front (pA2/Hz)
     - tia (pA2/Hz)
   * - tia_front's devices, RF apart
     - 124.21
     - 124.95
   * - dummy filter resistor RF
     - 0.152
     - 0.115
   * - ocl's devices (pair, mirrors, output device, low-pass legs, RS)
     - none
     - 0.139
   * - ocl's standing resistor RX
     - none
     - 0.066
   * - wiring of DF
     - 0.558
     - 0.558
   * - wiring of OUTP and OUTN
     - 0.118
     - 0.130
   * - wiring of VDD and VSS
     - 2.27
     - 2.39
   * - other wiring
     - 4.75
     - 4.80

The loop's own sources (ocl's devices, RX and its wiring) add 0.21 pA2/Hz, or 0.46 pA/rtHz, and together with RF 0.57 pA/rtHz against the budget's 0.8 for the loop's injection and the filter resistor. The rest of the increase, 0.74 pA2/Hz, sits in tia_front's own devices. We have not traced it. OUTP carried 64 fF of wiring capacitance in tia against 18 fF in tia_front, 22.5 fF of it to OUTN, but a run with the OUTP and OUTN routes spread (55 fF, 3.7 fF to OUTN), which raised the bandwidth at 0.5 pF from 1005 to 1035 MHz at ss_slow, changed the noise only from 11.604 to 11.601 pA/rtHz (signoff sim noise at ss_slow). The block misses its own 11.6 row by 0.01 %, and the specification's 12 is met at every corner.

The block model beside the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

scout_zero.front_model carries both cores with their decoupling, CDUM, the dummy filter into DF and the pair's input capacitance, gain and pole. With wiring, the main core takes the figures of [tia_front.wiring] in design/tia.toml, which ``scout-zero wiring --front`` prints from an extracted tia_front: the capacitance and series resistance of IN, D1, S1, G4, F and OUT, and those of VB1 and VB2. OUT's resistance sits between the core's devices and the pair's gate. Each stage output carries 50 fF of bench load plus the mean wiring of OUTP and OUTN (18.2 fF). The dummy core keeps the wiring of tia_core, and ``--no-wiring`` leaves out every wiring figure, as on the schematic.

Worst error over the five locked corners from ``scout-zero model --beside build/signoff/tia/spec/values.csv`` on the tree of commit 11584dc, against signoff run signoff/tia.toml on the same tree:

.. list-table::
   :header-rows: 1

   * - figure
     - worst corner
     - error
   * - transimpedance at 0.5, 0.75 and 1.0 pF
     - ff_hot_low
     - -0.72 dB
   * - bandwidth at 0.5 pF
     - ff_fast
     - +17.0 %
   * - bandwidth at 1.0 pF
     - ff_fast
     - +14.3 %
   * - retention
     - ss_slow
     - -2.5 %
   * - noise at 0.5 pF
     - ss_slow
     - -0.9 %
   * - noise at 0.75 pF
     - ss_slow
     - -1.6 %
   * - noise at 1.0 pF
     - ss_slow
     - -2.4 %

The block's own wiring took 2 to 3 % off the model's bandwidth (tt at 0.5 pF from 1637 to 1589 MHz against 1359 MHz extracted), so the model still reads it 15 to 17 % high. We ran ngspice by hand on edited copies of the extracted netlist at tt with the ac sweep of benches/front_ac.sp to find the rest. Bandwidth at 0.5 pF:

.. list-table::
   :header-rows: 1

   * - netlist
     - bandwidth (MHz)
     - transimpedance (dBOhm)
   * - extracted
     - 1359
     - 69.69
   * - extracted, every coupling capacitor split to ground on both sides
     - 1343
     - 69.69
   * - extracted, wiring capacitors removed
     - 1371
     - 69.68
   * - extracted, wiring resistors at 1 mOhm
     - 1478
     - 69.05
   * - extracted, both
     - 1491
     - 69.05
   * - schematic
     - 1625
     - 69.11

- The couplings and the wiring capacitance move the bandwidth by about 1 %. In the model the same capacitance takes 3.7 % at tt (1659 to 1598 MHz with the series resistance left at zero).
- The wiring resistance takes 8 % and adds 0.64 dB of transimpedance, close to the model's transimpedance error (-0.60 dB at tt). It is spread over the nets: shorting VDD, VSS, OUTM or IN alone gives back about 1 to 2 % each, and VDD and VSS alone move the transimpedance by -0.78 and +0.84 dB. One series resistance per net between port and devices takes only 0.5 % in the model, and the rails are AC ground there.
- The extracted devices take another 8 % from the schematic's bandwidth. Magic writes one instance per 2 um finger with pre_layout=0, while the tables hold a ten-finger device with the kit's default pre_layout=1. At tt, VGS 0.6 V and VDS 0.4 V, one such finger has 0.44 fF of intrinsic cgs and overlaps of 1.00 and 0.98 fF on source and drain, against 0.68, 0.91 and 0.88 fF a finger in the tables, so gate-drain capacitance grows while gate-source capacitance shrinks. The extracted netlist without its wiring reads 1265 MHz with pre_layout=1 on every instance. Adding these differences to the model's devices a finger at a time took only 4 % from its bandwidth (1589 to 1522 MHz at tt).

To come within 10 %, the model must carry the extracted form of the devices (tables of one-finger devices at pre_layout=0) and the wiring resistance in its place, the rails included. The real part of the pair's input and core_support's gates on IN, F and G4 are still left out.

Speed
-----

``make bench-model`` times the model on 1,000 designs around the chosen one (IN level and M1 current within 5 %, C2 within 20 %, fixed seed), each at five corners with its DC point, ac and noise at two Cpd, against ngspice for the first ten (op, ac at both Cpd and noise at both Cpd on the schematic, at each corner). The figures are in doc/ci.rst.

Offset loop model
-----------------

``scout_zero.loop`` gives the DC return ratio of the loop that ocl closes around tia_front, from DF through tia_stage to OUTP and OUTN, through the low-pass to the pair MI1 and MI2, and back from MO through RS into DF. We take T0 = Gm R Ad, where Ad is the stage's gain from the front model, R is the resistance at OUT (RF and RX, with RS and MO's own output conductance behind it) and Gm is MO's current into a short at OUT per volt of LP - LN. ``scout-zero loop`` prints the figures at every locked corner and the worst of each.

- The DC point holds the loop at balance, so DF sits at the core's output level, RF carries no current and MO carries RX's standing current. Each MOS is a table point at its own current and VDS.
- MP3 carries MN3's current, which is MN1's mirrored at VBP's level. In an op run by hand on the schematic at tt that is 11.76 uA against a reference of 10.39 uA, so the model solves MN3 at its own VDS instead of taking MP3's current as the reference. The PMOS sources on VBP follow MP3 by width, and MT is solved at its own VDS.
- Gm comes from a nodal solve at DC of ocl's devices with RS, RX and RF. The product of out_w / x_w and one pair device's gm reads 0.886 mS at tt, where the solve gives 0.583 mS. Part of each pair device's current stays in its own output conductance and MFA's at DA, MYB's output conductance shares X with MX's diode, and MO's output conductance takes its share from RS. The simple product would put T0 47 % high at tt.
- The poles are the low-pass corner from ``ocl.time_constant`` (the four MIM units across LP and LN), the dummy filter's corner and the noise filter's corner 1 / (2 pi (RS + RF) CS). f_L is (1 + T0) times the low-pass corner, f_u is where the three-pole return ratio crosses 1 and the phase margin is 180 degrees less the three poles' phase at f_u.
- A corner with rppd and cmim at different spreads is refused, because ``ocl.time_constant`` and the dummy filter's corners take one spread for both.

``tests/cases/loop_tian.sp`` is the reference. It instantiates tia_front and ocl apart, breaks the net between ocl's OUT and DF with a 0 V source and an AC current source, and combines two ac runs by Tian's formula. A third ac run closes the loop with the photocurrent driven and gives the lower -3 dB point under the 10 MHz transimpedance. On an ideal loop of known return ratio the deck reads T0 within 0.02 dB, f_u and f_L within 1 % and the margin within 0.5 degrees, which tests/test_loop.py checks. The same test holds the model at tt within 25 % of the deck in T0, f_L and f_u, and within 10 degrees in phase margin.

The model's figures are from ``scout-zero loop`` and the deck's from tests/cases/loop_tian.sp through ``scout_zero.spice.bench`` on the rendered schematic at each corner's models, temperature and supply, with Cpd of 1.0 pF. Both were run on the working tree after commit 551b2d3. tests/test_loop.py runs the deck at tt, and the other four corners were run by hand with the same call.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - T0
     - T0 (dB), model / deck
     - f_L (kHz), model / deck
     - f_u (kHz), model / deck
     - phase margin (deg), model / deck
   * - tt
     - 1.20
     - 11.38
     - 21.13 / 21.41
     - 125.2 / 115.1
     - 112.9 / 111.3
     - 81.7 / 82.6
   * - ss_slow
     - 1.08
     - 8.99
     - 19.08 / 19.27
     - 82.6 / 79.0
     - 73.2 / 71.9
     - 85.8 / 86.6
   * - ss_cold
     - 1.08
     - 9.17
     - 19.25 / 19.61
     - 85.4 / 92.4
     - 75.8 / 76.0
     - 85.4 / 86.0
   * - ff_fast
     - 1.32
     - 13.74
     - 22.76 / 23.21
     - 184.7 / 161.7
     - 167.9 / 167.0
     - 78.2 / 78.8
   * - ff_hot_low
     - 1.08
     - 9.45
     - 19.51 / 20.01
     - 128.9 / 115.4
     - 114.7 / 114.8
     - 84.9 / 85.0

The model reads T0 0.19 to 0.50 dB low, f_u within -0.3 to +1.8 %, the phase margin within 0.9 degrees and f_L from -7.5 to +14.2 % of the deck. At tt the errors are -3.2 % in T0, +8.8 % in f_L, +1.4 % in f_u and -0.9 degrees in margin.

- f_L is the figure the model reads worst. The -3 dB point of 1 / (1 + T) with the model's three poles reads 101.4 kHz at tt, so the deck's 115.1 kHz lies between that and (1 + T0) times the low-pass corner. The low-pass in the model also leaves out the pair's gate capacitance across LP and LN.
- Against the stretch rows, the model's worst corners are T0 of 19.08 dB at ss_slow (at least 18 dB), f_u of 167.9 kHz and a margin of 78.2 degrees at ff_fast (at most 240 kHz, at least 60 degrees), and f_L of 184.7 kHz at ff_fast, where the 200 kHz limit of loop_corner is run at tt only.
- Every ocl device is in saturation at the five corners. MFA and MFB sit closest to the edge, 42 mV over VDSAT at ss_cold in the model and 44 mV (MFB) in an op run by hand on the schematic at the same corner.

On the extracted parts
~~~~~~~~~~~~~~~~~~~~~~

The signoff run at commit 8e1703f reads the loop with the same probe on the extracted tia_front and ocl (bench loop_parts) and the lower corner on the extracted tia (bench ac, 1.0 pF).

.. list-table::
   :header-rows: 1

   * - corner
     - T0 (dB), model / extracted
     - f_u (kHz), model / extracted
     - phase margin (deg), model / extracted
   * - tt
     - 21.13 / 20.53
     - 112.9 / 99.5
     - 81.7 / 84.3
   * - ss_slow
     - 19.08 / 18.63
     - 73.2 / 66.0
     - 85.8 / 87.7
   * - ss_cold
     - 19.25 / 18.91
     - 75.8 / 69.3
     - 85.4 / 87.3
   * - ff_fast
     - 22.76 / 22.13
     - 167.9 / 146.2
     - 78.2 / 81.1
   * - ff_hot_low
     - 19.51 / 19.22
     - 114.7 / 103.5
     - 84.9 / 86.4

The lower corner of the extracted tia at tt is 104.8 kHz against the model's 125.2 kHz. The extraction lowers T0 by 0.3 to 0.6 dB and f_u by 9 to 13 %, most likely through the wiring resistance in the stage and the pair's gate capacitance on the filter nodes, which the model leaves out.

T0 by hand at tt from the model's operating point: Gm is 0.583 mS, the resistance at OUT 8071 ohm and the stage's gain 2.42, so Gm R Ad is 11.39, or 21.13 dB, which is the model's T0. The Tian probe on the schematic read 21.41 dB and on the extraction 20.53 dB.

Offset statistic
~~~~~~~~~~~~~~~~

The offset row takes 40 mismatch samples of the extracted tia at tt with the loop closed, and signoff reports the band of the mean less and plus three standard deviations, -3.453 to 6.533 mV, against plus and minus 10 mV (signoff run at commit 8e1703f). By hand from the 40 vos_mv values that the runs printed, the mean is 1.540 mV and the standard deviation with n - 1 in the denominator is 1.664 mV, so abs(mean) + 3 sigma is 6.533 mV, which is signoff's figure. With n in the denominator sigma would be 1.643 mV and the bound 6.470 mV. The samples range from -1.439 to 5.829 mV.

The open-loop offset of the extracted tia_front had a standard deviation of 24.2 mV in 40 samples at tt. Divided by 1 + T0 (11.6 at tt on the extraction) that is 2.1 mV, against the 1.66 mV measured, and the mean of 1.5 mV is below the systematic 2 to 4 mV that the budget allows for DF's place under VDD. ``make mc500`` runs the same row with 500 samples through ``signoff sim`` (not in CI). On the tree of commit 8f5832c it read the band -4.264 to 6.855 mV, sigma 1.85 mV, so abs(mean) + 3 sigma is 6.86 mV, in 26 minutes on four cores.

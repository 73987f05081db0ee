Design review
=============

The plan's review found ten faults (DR1 to DR10). The table gives each in our words with what the project does about it today. "Not built yet" names the part that will carry the fix, and each such part has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR1
     - With VB1 fixed and resistor bleed and sink, the core's DC point follows VDD. A 0.12 V supply step puts tens of uA into R1, and the core collapses (M4 off) at some supply.
     - high
     - A servo per core sets VB1 so that no DC current flows in R1. It is drawn in core_support, an OTA whose output current charges VB1's decoupling. The tool's DC solver holds the same condition and solves every corner and supply before it writes sizes (doc/sizing.rst).
     - core_op rows core_r1_balance, core_input_level, core_m1_headroom, core_stage1_output, core_r3_drop, core_r4_drop, core_vb1_floor and core_vb1_ceiling at every corner and at 1.08, 1.2 and 1.32 V. tests/test_sizing.py: the solver against ngspice .op at tt and 1.2 V and at ss_cold and 1.32 V.
   * - DR2
     - With C2 set for 1.0 pF and a small Ceff1, the 0.5 pF case is over-compensated and retention lands at 0.53 to 0.68.
     - high
     - Retention becomes the first sizing target, from a closed-loop model sweep with peaking held to 1.5 dB. The study is not built yet. tia_core's first hand sizing keeps peaking under 1.5 dB, and its retention of 0.737 at ss_slow is listed as unmet.
     - core_ac rows core_retention, core_peaking_05 and core_peaking_10 at five corners. The macromodel check prints predicted retention and peaking beside ngspice's for the C2 chosen at each Cpd (doc/macromodel.rst). spec:bw_retention on the extracted tia: 0.843 at worst (ff_hot_low, signoff run at commit 310d825). The C2-halved fault raises retention (0.865 to 1.028) and lowers the bandwidth at 0.5 pF to 938 MHz at ss_slow and 922 MHz at ff_hot_high in the same run, so neither spec:bw_retention nor spec:bandwidth catches it, and both stay listed misses in signoff/pending.
   * - DR3
     - The first offset loop could not reach a loop gain near 10, and the transconductor's own offset was not budgeted.
     - high
     - Correction injected into the filtered dummy node, transconductor devices of 100 um2, low-pass time constant of 15.7 us at typ (ocl, doc/ocl.rst).
     - spec:offset with 40 samples on the extracted tia: abs(mean) + 3 sigma 6.53 mV against 10 (signoff runs at commits 8e1703f and 600dec5, checked by hand in doc/sizing.rst). T0 from the probe on the extracted parts 18.6 dB at worst (ss_slow). The pair-width fault pair_width_halved is run by signoff on every design.
   * - DR4
     - The noise contributors could not all hold at once against 12 pA/rtHz at 85 C.
     - high
     - The noise budget is to be closed at 85 C from one operating point with the tables' own noise figure before downstream sizing. The gm/ID tables hold sid at 0, 27 and 85 C and the lookups return gamma (doc/tables.rst). The sizing that closes the budget is not built yet. tia_core's noise is measured now.
     - core_noise at 0.5 and 1.0 pF at five corners. spec:noise: not built yet.
   * - DR5
     - An average photocurrent above 20 to 30 uA cuts off the main core.
     - high
     - The main core's servo removes the average photocurrent by raising IN until Rin carries it, with range for 50 uA. Not built yet (servo cell).
     - op and ac runs with 50 uA of photocurrent, overload and eye benches: not built yet.
   * - DR6
     - CI did not fit 60 minutes on 2 cores.
     - high
     - Four CI corners, stretch rows at tt, further crossings outside CI. Run times are measured and kept in doc/ci.rst.
     - doc/ci.rst, renewed by each issue.
   * - DR7
     - One Tian probe cannot break a differential loop.
     - medium
     - The transconductor sits in ocl, and the single correction net is the only return.
     - loop_parts: the Tian probe on the correction net between the extracted tia_front and ocl, phase margin 80.8 degrees at worst (ff_fast, signoff run at commit 310d825). signoff requires the specification's loop bench to instantiate tia, whose correction net is internal, so loop_phase_margin stays in signoff/pending with a reason starting 'tool:'.
   * - DR8
     - Dividing the integrated noise by the span prints a figure that can never fail.
     - medium
     - core_noise prints inoise_total / sqrt(f2 - f1). We found that ngspice's integral reads 2 % high on a flat density at 50 points a decade, so the bench takes 200 points a decade.
     - tests/test_benches.py: a lone resistor of 1 and 4 kOhm in place of the core prints 4kT/R within 2 %.
   * - DR9
     - Supply ripple above the dummy filter corner is not cancelled, and the bench printed a figure that the row did not read.
     - medium
     - Filter capacitor split between VDD and VSS, figure names matched. Not built yet (tia_front).
     - psrr bench at tt: not built yet.
   * - DR10
     - The CTLE rows would never run.
     - medium
     - CI is to run signoff/ctle.toml too. Not built yet (ctle), so the CTLE rows stand in signoff/pending.
     - CTLE boost and eye rows: not built yet.

Cases from the second review
----------------------------

Two further cases were found by reading the plan. We ran the shortest simulation that shows each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - what we ran
     - state
   * - 1
     - At power-up with no light and VB1 at 0 V, M1 and M4 are off and IN = F = 0, which the servo takes as settled. Every row that uses a solved operating point can still pass.
     - A 1 us VDD ramp on the tia_core schematic at tt with the integrator starting at the bottom of its range and 5 mV of offset of either sign. Without a start-up term OUT stayed at VDD and VB1 near 0 V after 100 us for both signs. The plain operating point of core_op landed on the dead state too.
     - Held. The drawn servo in core_support carries a start-up branch that senses G4 and pulls VB1 up while M4 is off. The row core_settle measures settle_pct after ramps of 1 us and 1 ns at every locked corner, with offset of either sign and the sink's integrator from either rail, on the extracted cells (0.17 % at most). The row of the full block, with both cores, waits for tia.
   * - 2
     - Taking the last downward -3 dB crossing hides a dip below -3 dB and overstates bandwidth and retention.
     - core_ac on a stand-in with a pole at 150 MHz, a zero at 375 MHz and a pole pair at 1 GHz with Q = 2 (tests/cases/dip_response.spice). The gain crosses the level at 199 MHz, 687 MHz and 1104 MHz.
     - Held and fixed in core_ac, which takes the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB and prints 198.6 MHz (tests/test_benches.py). The macromodel check takes the same crossing, and tests/test_macromodel.py holds it to the first crossing before a dip of -3.5 dB that recovers, and passes over a dip of -2.9 dB.

Review of the changed plan
--------------------------

The second review of the plan found four faults (DR11 to DR14) after the first core's sign-off figures. The table gives each in our words.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR11
     - The differential stage's pole moves with rppd and cmim, down to about 0.82 of its tt value at ss_slow, and the pair's input capacitance loads the core output through R5 as a second pole. Two poles near 1 GHz fail the 900 MHz row at ss_slow.
     - high
     - The study models the pair from the tables with its loads and output capacitors at each corner, and its input capacitance on the core output. The chosen stage's pole sits at 1.64 GHz at ss_slow, where retention still holds 0.83 with the chosen C2, and R5 times the pair's input and OUT's wiring is 32 ps at tt (doc/sizing.rst). In tia_front the stage is drawn, and its output capacitors were cut from 150 to 115 fF once its own extracted wiring had lowered the pole (doc/tia_front.rst).
     - front_bandwidth, front_retention, front_peaking and front_transimpedance on the extracted tia_front at five corners: 1084 MHz at ss_slow, retention 0.845 at least (signoff run at commit 11584dc). Before, the bench core_stage_ac put the schematic pair behind the extracted core (1103 MHz at ss_slow, commit 3d838fd); it gave way to the front benches. tests/test_smallsignal.py holds the pair's model to ngspice.
   * - DR12
     - The noise budget left out the offset loop's injection through the dummy node and the dummy core below its filter corner, together 3 to 4 pA/rtHz at ss_slow.
     - medium
     - A filter corner of 1.5 MHz at typ with the resistor set by the corner and the capacitance by the area (kT/C), and both terms in the noise model. ocl's output reaches DF through a noise filter (RS and CS, 701 kHz with RF), and its standing current flows in a resistor (RX) in place of a PMOS source, whose gate bias and flicker noise cost more (doc/ocl.rst).
     - The noise split of the extracted tia_front at ss_slow with 1.0 pF (doc/sizing.rst): RF 0.11 % and the dummy core 0.03 % of the power (signoff run at commit 11584dc). tests/test_smallsignal.py holds the tia_front model's noise to ngspice on the schematic at tt within 3 %. On the extracted tia the loop's devices, RX and their wiring add 0.21 pA2/Hz, 0.57 pA/rtHz together with RF against the budget's 0.8, and the block reads 11.601 pA/rtHz against the plan's 11.6 (signoff run at commit 600dec5; the split in doc/sizing.rst is from the run at commit 8e1703f).
   * - DR13
     - The first sizing took rppd from its sheet value alone. The kit adds 35 ohm um over W at each end, so a 2 um wide load is about 15 % above its sheet value.
     - medium
     - scout_zero.passives models rppd as the kit does, with the width offsets, the ends and their own temperature coefficient, read from the kit's model files. The DC solver and the small-signal model use it.
     - tests/test_sizing.py: a 2 um wide rppd of 235 ohm at typ against ngspice at ss_slow (0.000 % apart, 15 % above its sheet value), three more sizes and corners within 0.2 %, and the solver's branch currents within 3 % of ngspice.
   * - DR14
     - The input stack has no room at ss, 0 C and 1.08 V: M2's gate must sit about 0.5 V above M1's drain and at least 0.1 V under VDD, and 50 uA of photocurrent on Rin would lift IN by about 100 mV.
     - medium
     - The solver models VB2 as the bias cell will set it, a replica of M2 that aims M1's drain 0.21 V over IN under a ceiling 0.1 V below VDD, and the benches carry the same replica. It refuses a sizing whose M1 headroom or M2 gate rule fails. A slow sink at IN takes the photocurrent, so the core's DC point is the same at 0 and 50 uA, and the solver checks the sink's own headroom at 50 uA. The sink is not drawn yet.
     - tests/test_sizing.py: a rule just past its limit is refused and one just inside passes, and scout-zero size refuses the design and writes nothing when the M1 headroom limit is raised past its least value over the locked corners. The sink's margin is 0.015 V at ss_slow and 1.08 V, its least. core_m1_headroom is met at every corner and supply at commit 3d838fd (0.150 V at least).

Review before the block is built
--------------------------------

The third review of the plan found five faults (DR15 to DR19) before the support cells and tia_front were drawn. DR15 to DR17 live in the core and its support cells, DR17 to DR19 in tia_front.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR15
     - A decoupling capacitor of ten times Cgs1 lets M1's gate follow IN by about 9 %, and the core's noise power grows 10 to 13 %.
     - high
     - scout_zero.support sizes VB1's decoupling from the divider at tt for k of 1 % and the solver holds it to 2 % at every corner and supply (1.3 to 2.0 % in the sizes file). MD1 is thin-oxide NMOS capacitance and three MIM units return to VDD. The servo's output resistance sets VB1's corner, its loop crosses unity at 46 to 92 kHz. VB1 is strapped wide in tia_core (2.4 ohm to the gates) and in core_support (6 to 7 ohm to the MIM units, 1.5 ohm to MD1), and the path between the two cells becomes one extracted net in tia_front (signoff/pending, wiring levers).
     - core_noise at every locked corner on the extracted cells (11.16 pA/rtHz at worst, ss_slow with 1.0 pF, at commit a29875f), the split of the core's noise before and after in doc/sizing.rst, and the k of every point in design/tia.sizes.toml. front_noise on the extracted tia_front: 11.55 pA/rtHz at worst (ss_slow, 1.0 pF, signoff run at commit 11584dc) against the block budget of 11.6.
   * - DR16
     - The sink and the servo both act on IN. A sink faster than a hundredth of the servo leaves the servo without margin, and a sink that starts conducting holds the core dead after a ramp.
     - high
     - The sink's integrator divides its OTA's current about 500 times and integrates on a 20 x 44 um MIM, its output powers up at VSS, and the start-up branch holds it there with MH until M4 conducts.
     - Runs by hand on the schematic (doc/tia.rst): the sink's loop at 50 uA is 157 to 405 times slower than the servo's, and the servo keeps 85 to 95 degrees at 0, 10 and 50 uA at ss_slow and ff_hot_low. A step of light from 0 to 50 uA settles without overshoot of the sink's current. core_settle starts the integrator from either rail. At ff_hot_low the sink does not take the light (signoff/pending).
   * - DR17
     - With every gate capacitor returned to VSS the core's output follows VDD by about 1.4 at 10 MHz, which the dummy filter's split capacitor cannot match.
     - medium
     - Three MIM units of VB1's decoupling and one of VB2's are returned to VDD.
     - core_supply_gain: 0.59 to 0.72 at the five corners on the extracted cells, against 0 to 1. The small-signal model carries VDD, VB1 and VB2 as nodes and computes it for the sizes file (0.61 to 0.71). tests/test_smallsignal.py holds it to ngspice on the schematic at tt (0.642 against 0.643) and checks that it falls below 1 only when decoupling returns to VDD. The dummy filter's split is matched at tt to the model's 0.637 (six 20 x 30 um units to VDD, four shortened ones to VSS): front_psr reads -20.007 dB at tt against -20 dB (signoff run at commit 11584dc), the residue being the phase of the core's supply gain, which no split can follow.
   * - DR18
     - The stage's pole figures came from the first core, and a pole at 0.95 GHz at ss_slow would put the chosen core's block at 840 to 880 MHz at 0.5 pF.
     - medium
     - The pole was taken from the chosen core's sweep (1.64 GHz at ss_slow with 150 fF a side), and bounded below on the extracted block. The drawn stage's wiring and the block's wiring on OUTM brought the block to 1010 MHz at ss_slow, so the output capacitors were cut to 115 fF.
     - front_bandwidth at the five locked corners on the extracted tia_front: 1084 MHz at worst (ss_slow), with retention 0.845 at least (signoff run at commit 11584dc).
   * - DR19
     - The dummy input holds only 0.25 to 0.3 pF, so the dummy core's loop gain stands about 8 dB above the main core's at 0.5 pF, and an oscillation would show only in a transient.
     - medium
     - A fixed 0.5 pF of MIM (CDUM, the cell dummy_input) at the dummy core's input.
     - front_quiet: tia_front from its operating point, kicked by a 10 mV step on VDD, swings 0.067 mV at ss_slow and 0.104 mV at ff_fast over the last 50 ns of 200 ns, against 1 mV (signoff run at commit 11584dc). The startup bench of tia settles within 0.04 % after both ramps at every corner (signoff run at commit 600dec5).

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR20
     - At ff, wcs, 1.32 V, 85 C the cascode M2 left saturation: 774.6 MHz at 0.5 pF.
     - high
     - MRB2's gate on a divider, RH's shift cut, M3 8 um.
     - bandwidth_ff_hot_high: 1222.6 MHz (signoff, commit 310d825); make crossings.

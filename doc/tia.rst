Design notes: tia_core
======================

``tia_core`` is the single-ended core of the zero-pole cancellation TIA, the cascode, common-source and shunt-series stage of the paper's Fig. 2 ("1-Gb/s zero-pole cancellation CMOS transimpedance amplifier for Gigabit Ethernet applications", section 3) redrawn for SG13G2 at 1.2 V. The full block ``tia`` will hold two of them (main and dummy), a differential stage, an offset loop and a bias reference. Each core is drawn with its support cell ``core_support`` (servo, start-up, decoupling, photocurrent sink), and the cell ``tia_front`` joins the main and dummy cores with the bias cell ``bias``, the dummy filter and the differential stage ``tia_stage`` (doc/tia_front.rst). VB1, VB2, F and G4 are ports of the core so that the support cells can reach them.

Circuit
-------

M1 is a common-gate input with its source on IN, so the gain A from IN to the gate of M4 is inverting and R1 closes a negative loop. The bleed resistor takes part of M1's current from VDD, so R3 and M2 carry less and the stage-1 output sits near one Vgs of M3. M4 is a follower whose source drives F and whose drain current reaches OUT through R5, so the flat gain is R5 (1 + R1/R2) reduced by the finite loop gain of the common-gate input.

.. list-table::
   :header-rows: 1

   * - device
     - nets
     - size (design/tia.sizes.toml)
     - role
   * - M1
     - D1, VB1, IN, VSS
     - sg13_lv_nmos 120 / 0.13 um, 60 fingers
     - common-gate input
   * - M2
     - S1, VB2, D1, VSS
     - sg13_lv_nmos 32 / 0.13 um, 16 fingers
     - cascode
   * - Rbleed
     - VDD, D1
     - rppd 1 x 25 um
     - bleed into the M1/M2 node
   * - R3
     - VDD, S1
     - rppd 1 x 23.9 um
     - stage-1 load
   * - Rin
     - IN, VSS
     - rppd 2 x 9.3 um
     - input bias sink
   * - M3, R4
     - G4, S1, VSS and VDD, G4
     - sg13_lv_nmos 8 / 0.13 um, 4 fingers, and rppd 1 x 6.2 um
     - common-source stage
   * - M4, R5
     - OUT, G4, F, VSS and VDD, OUT
     - sg13_lv_nmos 50 / 0.13 um, 25 fingers, and rppd 4 x 6.8 um
     - follower into F, output load
   * - R1 parallel C1
     - IN, F
     - rppd 1 x 9.9 um, cap_cmim 5 x 6.5 um
     - feedback
   * - R2 parallel C2
     - F, VSS
     - rppd 2 x 8.9 um, cap_cmim 6 x 6 um
     - feedback, zero-pole cancellation

Every MOS finger is 2 um wide. The sizes are those of the retention and noise study (doc/sizing.rst), written by ``scout-zero size`` from design/tia.toml.

The differential stage ``tia_stage`` (views/tia_stage.spice) is an NMOS pair M5 and M6 of 40 / 0.13 um, each drawn as two units of 10 fingers in the order ABBA with a dummy at each end, with rppd loads RL1 and RL2 of 6 x 10 um, a cap_cmim CL1 and CL2 on each output, and a tail M7 of 48 / 0.5 um mirrored from M8 of 4 / 0.5 um. Its gain is 2.0 to 2.7 over the corners. It is drawn and measured inside ``tia_front`` (doc/tia_front.rst), where its output capacitors came down from 150 to 115 fF.

Support cells
-------------

``core_support`` and ``bias`` take the place of the behavioural stand-ins that the first benches used. Both are sized by their own modules (scout_zero/support.py and scout_zero/bias.py) from design/tia.toml, written into design/tia.sizes.toml and laid out by their own generators (doc/layout_core_support.rst, doc/layout_bias.rst).

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - job
   * - servo
     - MV1 to MV9
     - symmetric OTA with a PMOS pair (its inputs sit near 0.25 V), NMOS diodes, an NMOS mirror of about 1:0.04 and a PMOS mirror; its output current charges VB1's decoupling, so VB1 integrates V(IN) - V(F) and no DC current flows in R1
   * - start-up
     - MT1 to MT5
     - MT1 senses G4, which sits near 0 V only while M4 is off; through two inverters MT5 then pulls VB1 up from VDD until M4 conducts, and MH holds the sink's integrator at VSS
   * - VB1 decoupling
     - MD1, CD1a to CD1c
     - 52 fingers of 5 x 1 um thin-oxide NMOS to VSS and three 20 x 40 um MIM to VDD, about 6.9 pF, which holds VB1's share of IN, Cgs1 / (Cgs1 + Cgd1 + Cd), to 1.3 to 2.0 % over the corners and supplies (the sizes file lists it)
   * - VB2 decoupling
     - MD2, CD2
     - 20 um of NMOS and a 20 x 40 um MIM to VDD behind the bias cell's triode filter
   * - sink
     - MK, RK
     - 20 / 0.5 um NMOS over 918 ohm, drain on IN
   * - sink reference and integrator
     - MR1, RR1, MS1 to MS9, CS, MH
     - MR1 follows VB1 over RR1 as a fifth of M1 over five times Rin, slightly above it, so INR sits a few mV over IN at zero light and the sink stays off; the OTA integrates V(IN) - V(INR) on CS
   * - bias reference
     - MN1, MN2, RS, MP1, MP2, MSA to MSC
     - beta multiplier of 10.4 uA at tt with its start-up branch
   * - bias outputs
     - MP3, MN3, MP4a to MP4e
     - VBP for the OTAs' tails, and the stage's 104 uA reference
   * - VB2 chain
     - MRB1, MN4, MP5, MRB2, RH, RDA1, RDA2, RDB1 to RDB8, MPRa to MPRd
     - MRB1 follows VB1, RH shifts the level up by about 0.08 V at tt, MRB2 adds 1.25 times its VGS (its gate on the divider of two units over eight), and four long PMOS in triode filter VB2 against CD2

The MIM part of the decoupling is returned to VDD because a core whose gate capacitors all return to VSS follows VDD by about 1.35 at 10 MHz, which the dummy filter's split capacitor cannot match. With three MIM units on VB1 and one on VB2 the core's own supply gain is 0.59 to 0.72 (core_psr). The small-signal model computes it too (``supply_gain`` in the sizes file), with VDD, VB1 and VB2 as nodes, and reads 0.642 against ngspice's 0.643 on the schematic at tt.

We found these behaviours in runs of our own on the rendered schematics (ngspice by hand, decks not committed), with the sizes of commit dd47773:

- The servo's loop, probed in its output current, crosses unity at 46 to 92 kHz with 85 to 95 degrees of margin at 0, 10 and 50 uA of average light at ss_slow, ff_hot_low, tt, ff_fast and ss_cold.
- The sink's loop at 50 uA with the servo held by a large capacitor crosses at 170 Hz (ss_slow), 254 Hz (tt), 207 Hz (ff_fast) and 482 Hz (ss_cold), 157 to 405 times slower than the servo. At ff_hot_low the sink takes less than 0.2 uA at 50 uA of light, so it has no loop there.
- A step of average light from 0 to 50 uA: the sink's current rises to its final value without overshoot, and IN settles within 20 ms. IN first rises by 50 to 70 mV while the servo moves, and settles 31 to 63 mV above its zero-light level (tt 35, ss_slow 63, ss_cold 31, ff_fast 41 mV), because the sink takes only 5 to 29 uA.
- The gate leakage of MD1 is the servo's main offset. It is 5 to 15 mV in V(F) - V(IN), up to 30 mV with the servo's mirror at 8 um.

The sink is the weak part. Its reference MR1 follows VB1, which with light rises as IN does, so the difference it integrates grows only by about 0.14 of the rise of IN. A few mV of offset in its OTA or in the replica therefore become tens of mV at IN before the sink takes the light. This costs M1's headroom at ss_cold and ss_slow with 50 uA (core_m1_headroom_light, in signoff/pending). The plan's other pairing, where the R1-current integrator drives the sink once VB1 has settled, is the next attempt.

Cascode headroom
----------------

M2's drain is the stage-1 output, about one VGS of M3, and its source is M1's drain, which VB2 sets. M3's VGS is lowest with fast transistors at 85 C, while a level shift on RH alone grows with temperature, supply and wcs rppd, so the two would pinch M2 at the fast and hot crossings. The VB2 chain therefore takes most of its level from 1.25 times MRB2's VGS, which falls with temperature, and little from RH (Support cells above), and M3 is 8 um wide so that the stage-1 output sits higher.

``make crossings`` (not in CI) runs tia's ac bench on the extracted block at all 135 crossings of tt, ss, ff, sf and fs with the rppd and cmim corners, 1.08, 1.2 and 1.32 V and 0, 27 and 85 C, and its op bench at the four ends of supply and temperature. Its run at commit 310d825 held the 81 crossings of tt, ss and ff; sf and fs came later and have no figures here yet. In that run:

- the bandwidth at 0.5 pF is 1056.5 MHz at worst (tt, wcs, 1.08 V, 85 C) and 1222 MHz at ff, wcs, 1.32 V, 85 C; the transimpedance is 67.23 dBOhm at least, and the ac bench's bandwidth at 1.0 pF over that at 0.5 pF 0.842 at least;
- M2's VDS, net S1 less net D1, is 145.5 mV at least (ff, wcs, 1.32 V, 85 C), and M1's 143.9 mV at least (ff, wcs, 1.08 V, 0 C), under the 0.15 V that core_m1_headroom holds at the five locked corners;
- the same op decks, run again by hand with PSP's vdss printed, put M2's fingers 25.3, 17.5 and 8.6 mV under their VDSAT at ff, 1.32 V and 85 C with wcs, typ and bcs passives, and at least 2.5 mV over it at the other 33 points. That case stands in signoff/pending.

An M3 of 6 um raises the stage-1 output enough for 25 mV of margin at every crossing on the schematic, but the block's noise at ss_slow with 1.0 pF rose to 12.08 pA/rtHz on the extraction with M3 cut to 6 um in its netlist by hand, over the specification's 12. The locked corners meet ff only with bcs passives and 85 C only with 1.08 V, so the row bandwidth_ff_hot_high holds the crossing with the least room at every signoff run.

Benches
-------

The benches under benches/ instantiate the core, core_support and bias (benches/core_cells.inc), a photodiode capacitance Cpd from IN to VSS and 50 fF on OUT. The bias cell's stage reference ends in a 0.6 V source wherever no stage sits behind the core, and the core's supply current is counted without it. The starting values in core_cells.inc keep the operating point off the dead state, which only the start-up branch leaves in a transient.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
   * - core_ac
     - zt_05_dbohm, zt_10_dbohm at 10 MHz; bw_05_mhz, bw_10_mhz as the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB; ratio; peak_05_db, peak_10_db
   * - core_noise
     - in_avg_pa = inoise_total / sqrt(f2 - f1) from 1 MHz to 1 GHz, at 200 points a decade
   * - core_op
     - idd_ma, f_in_mv, in_v, d1_in_v, s1_v, r3_drop_v, r4_drop_v, r5_drop_mv, out_v, vb1_v, vb1_top_v, sink_vds_v, at an average light iavg
   * - core_startup
     - settle_pct from benches/settle.py: the worst error of the stage reference and of R5's drop 100 us after VDD ramps of 1 us and 1 ns against their operating-point values, with VB1 from 0 V, a bench current ioff of either sign into VB1 for the servo's offset and the sink's integrator from either rail; a value still moving by more than 1 % in the last 10 us fails the run
   * - core_psr
     - supply_gain, the real part of V(OUT) over a 1 V AC on VDD at 10 MHz
   * - core_tran
     - swing_mv over the second period of PRBS7 at 1.25 Gb/s, 0 to 20 uA, Cpd 1.0 pF
   * - core_stage_ac (until commit dc8298f)
     - the same ac figures of V(OUTP) - V(OUTN) with the schematic tia_stage behind the extracted core, 50 fF on each output, its other input at OUT through a 100 kHz low-pass and its tail reference from the bias cell; it gave way to the benches of tia_front

Extracted figures
-----------------

All figures below come from one ``signoff run signoff/tia.toml`` at commit a29875f, with tia_core, core_support and bias extracted with "rc" parasitics and the stage as its schematic. The cells are 77.29 x 34.09 um (tia_core), 148.68 x 58.50 um (core_support) and 102.90 x 27.30 um (bias).

.. list-table::
   :header-rows: 1

   * - corner
     - Z at 10 MHz (dBOhm)
     - BW 0.5 pF (MHz)
     - BW 1.0 pF (MHz)
     - ratio
     - peaking 0.5 / 1.0 pF (dB)
     - noise 0.5 / 1.0 pF (pA/rtHz)
     - supply gain at 10 MHz
   * - tt
     - 62.10
     - 1622
     - 1311
     - 0.808
     - 0.55 / 1.09
     - 7.29 / 9.23
     - 0.627
   * - ss_slow
     - 62.45
     - 1279
     - 1030
     - 0.805
     - 0.33 / 0.76
     - 8.41 / 11.16
     - 0.605
   * - ss_cold
     - 62.64
     - 1448
     - 1178
     - 0.813
     - 0.81 / 1.23
     - 7.03 / 9.14
     - 0.585
   * - ff_fast
     - 61.51
     - 1913
     - 1555
     - 0.813
     - 0.50 / 1.15
     - 6.86 / 8.35
     - 0.668
   * - ff_hot_low
     - 60.74
     - 1362
     - 1104
     - 0.811
     - 0.21 / 0.62
     - 8.63 / 10.95
     - 0.705

With the stage behind the core (core_stage_ac):

.. list-table::
   :header-rows: 1

   * - corner
     - Z at 10 MHz, differential (dBOhm)
     - BW 0.5 pF (MHz)
     - ratio
     - peaking 0.5 / 1.0 pF (dB)
   * - tt
     - 69.44
     - 1424
     - 0.838
     - 0.00 / 0.30
   * - ss_slow
     - 69.69
     - 1128
     - 0.835
     - 0.00 / 0.19
   * - ss_cold
     - 69.35
     - 1275
     - 0.839
     - 0.00 / 0.30
   * - ff_fast
     - 69.18
     - 1665
     - 0.848
     - 0.00 / 0.31
   * - ff_hot_low
     - 67.93
     - 1231
     - 0.839
     - 0.00 / 0.30

Every row of the core and the stage is met in that run except core_m1_headroom_light, which reads 0.139 V at ss_cold and 1.08 V with 50 uA of average light against 0.15 (signoff/pending). The core's noise is 11.16 pA/rtHz at worst (ss_slow with 1.0 pF), under the target of 11.2. The start-up settles within 0.10 % after both ramps at every corner (core_settle), the sink keeps 0.213 V over its source with 50 uA, the bandwidth at 0.5 pF with 50 uA of light is 1156 MHz or more, and the PRBS7 run at tt gave 34.4 mV peak to peak on OUT.

The operating point at zero photocurrent in the same run, at every corner and at 1.08, 1.2 and 1.32 V, kept inside these ranges:

.. list-table::
   :header-rows: 1

   * - figure
     - least (where)
     - greatest (where)
   * - supply current, with core_support and bias less the stage reference
     - 0.587 mA (ss_cold, 1.08 V)
     - 1.075 mA (ff_hot_low, 1.32 V)
   * - IN
     - 0.222 V (ss_cold, 1.08 V)
     - 0.298 V (ff_fast, 1.32 V)
   * - M1 drain over IN
     - 0.152 V (ss_cold, 1.08 V)
     - 0.221 V (ss_slow, 1.32 V)
   * - stage-1 output
     - 0.541 V (ff_hot_low, 1.08 V)
     - 0.665 V (ss_cold, 1.32 V)
   * - R3 drop
     - 0.450 V (ss_cold, 1.08 V)
     - 0.743 V (ff_hot_low, 1.32 V)
   * - R4 drop
     - 0.313 V (ss_cold, 1.08 V)
     - 0.644 V (ff_hot_low, 1.32 V)
   * - R5 drop
     - 88 mV (ff_hot_low, 1.08 V)
     - 118 mV (tt, 1.32 V)
   * - OUT
     - 0.990 V (tt, 1.08 V)
     - 1.209 V (ff_hot_low, 1.32 V)
   * - VB1
     - 0.609 V (ff_hot_low, 1.08 V)
     - 0.857 V (ss_cold, 1.32 V)
   * - V(F) - V(IN)
     - -13.7 mV (ff_hot_low, 1.32 V)
     - 0.9 mV (ss_slow, 1.32 V)

V(F) - V(IN) is now the servo's offset, mostly the gate leakage of MD1 that the servo must supply (Support cells above). The chosen core with the ideal stand-ins read 11.71 pA/rtHz and 1245 MHz at ss_slow (signoff run at commit 3d838fd).

The first hand sizing (M1 of 40 um, signoff run at commit 7f46122) measured a retention of 0.737 at ss_slow, 12.09 pA/rtHz at ss_slow and 12.55 at ff_hot_low with 1.0 pF, and 0.09 V of M1 headroom at ss_cold and 1.32 V with VB2 fixed.

Design notes: tia_core
======================

``tia_core`` is the single-ended core of the zero-pole cancellation TIA, the cascode, common-source and shunt-series stage of the paper's Fig. 2 ("1-Gb/s zero-pole cancellation CMOS transimpedance amplifier for Gigabit Ethernet applications", section 3) redrawn for SG13G2 at 1.2 V. The full block ``tia`` will hold two of them (main and dummy), a differential stage, an offset loop and a bias reference. Until then VB1 and VB2 are ports of the core, and the differential stage ``tia_stage`` exists as a schematic behind it.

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
     - rppd 1 x 24.3 um
     - bleed into the M1/M2 node
   * - R3
     - VDD, S1
     - rppd 1 x 26.1 um
     - stage-1 load
   * - Rin
     - IN, VSS
     - rppd 2 x 9.3 um
     - input bias sink
   * - M3, R4
     - G4, S1, VSS and VDD, G4
     - sg13_lv_nmos 12 / 0.13 um, 6 fingers, and rppd 1 x 6.6 um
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

The differential stage ``tia_stage`` (views/tia_stage.spice) is an NMOS pair M5 and M6 of 40 / 0.13 um (20 fingers each) with rppd loads RL1 and RL2 of 6 x 10 um, a cap_cmim CL1 and CL2 of 10 x 9.9 um on each output, and a tail M7 of 48 / 0.5 um mirrored from M8 of 4 / 0.5 um. Its gain is 2.0 to 2.7 and its pole 1.6 to 2.3 GHz over the corners. It has no layout yet.

Benches and the stand-ins
-------------------------

The benches under benches/ instantiate the core, a photodiode capacitance Cpd from IN to VSS and 50 fF on OUT. VB1 comes from a behavioural integrator (benches/servo_standin.inc, read in by every deck) that senses V(IN) - V(F) and stands in for the servo cell of the full block. Its output is clamped softly between VSS and VDD, and a start-up term lifts it while OUT sits within a few tens of mV of VDD (M4 off). Without that term the operating point and a power-up ramp both settled in the dead state with M1 and M4 off and IN = F = 0, as the second review predicted.

VB2 comes from benches/bias_standin.inc, which stands in for the bias cell as the solver models it: a replica of M2 at an eighth of its width carries 14 uA with its source held 0.21 V above IN, its gate is VB2, clamped 0.1 V under VDD and decoupled at 16 kHz. The earlier fixed 1.05 V put M1's drain 0.09 V above IN at ss_cold and 1.32 V and pushed M2 into triode at ff_hot_low and 1.08 V. A first stand-in with an integrator settled in false operating points at two of fifteen supply and corner points, so the replica, which has no loop of its own, replaced it. The deck also sets starting values near the live point.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
   * - core_ac
     - zt_05_dbohm, zt_10_dbohm at 10 MHz; bw_05_mhz, bw_10_mhz as the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB; ratio; peak_05_db, peak_10_db
   * - core_noise
     - in_avg_pa = inoise_total / sqrt(f2 - f1) from 1 MHz to 1 GHz, at 200 points a decade
   * - core_op
     - idd_ma, f_in_mv, in_v, d1_in_v, s1_v, r3_drop_v, r4_drop_v, r5_drop_mv, out_v, vb1_v, vb1_top_v
   * - core_startup
     - r5_drop_mv 100 us after a 1 us VDD ramp, integrator from the bottom of its range with 5 mV of offset of either sign
   * - core_tran
     - swing_mv over the second period of PRBS7 at 1.25 Gb/s, 0 to 20 uA, Cpd 1.0 pF
   * - core_stage_ac
     - the same ac figures of V(OUTP) - V(OUTN) with the schematic tia_stage behind the extracted core, 50 fF on each output, its other input at OUT through a 100 kHz low-pass and its tail reference an ideal 100 uA

Extracted figures
-----------------

All figures below come from one ``signoff run signoff/tia.toml`` at commit 3d838fd on the extracted layout with "rc" parasitics, on this machine on 2026-12-21. The cell is 76.69 x 34.09 um.

.. list-table::
   :header-rows: 1

   * - corner
     - Z at 10 MHz (dBOhm)
     - BW 0.5 pF (MHz)
     - BW 1.0 pF (MHz)
     - ratio
     - peaking 0.5 / 1.0 pF (dB)
     - noise 0.5 / 1.0 pF (pA/rtHz)
   * - tt
     - 62.01
     - 1573
     - 1262
     - 0.802
     - 0.57 / 1.21
     - 7.46 / 9.69
   * - ss_slow
     - 62.38
     - 1245
     - 997
     - 0.800
     - 0.32 / 0.84
     - 8.60 / 11.71
   * - ss_cold
     - 62.55
     - 1411
     - 1139
     - 0.807
     - 0.84 / 1.36
     - 7.19 / 9.61
   * - ff_fast
     - 61.40
     - 1838
     - 1482
     - 0.806
     - 0.55 / 1.31
     - 7.02 / 8.80
   * - ff_hot_low
     - 60.65
     - 1325
     - 1071
     - 0.809
     - 0.22 / 0.69
     - 8.81 / 11.42

With the stage behind the core (core_stage_ac):

.. list-table::
   :header-rows: 1

   * - corner
     - Z at 10 MHz, differential (dBOhm)
     - BW 0.5 pF (MHz)
     - ratio
     - peaking 0.5 / 1.0 pF (dB)
   * - tt
     - 69.23
     - 1391
     - 0.833
     - 0.00 / 0.46
   * - ss_slow
     - 69.62
     - 1103
     - 0.831
     - 0.00 / 0.29
   * - ss_cold
     - 70.78
     - 1250
     - 0.833
     - 0.00 / 0.46
   * - ff_fast
     - 68.40
     - 1617
     - 0.840
     - 0.00 / 0.53
   * - ff_hot_low
     - 66.51
     - 1201
     - 0.838
     - 0.00 / 0.37

Every row of the core and the stage is met in that run. The core's noise of 11.71 pA/rtHz at ss_slow with 1.0 pF meets its row of 12 but not the study's target of 10.7, which stands in signoff/pending. The PRBS7 run at tt gave 34.7 mV peak to peak on OUT, and the start-up ramp left 103 and 111 mV on R5 for offsets of -5 and +5 mV.

The operating point at zero photocurrent in the same run, at every corner and at 1.08, 1.2 and 1.32 V, kept inside these ranges:

.. list-table::
   :header-rows: 1

   * - figure
     - least (where)
     - greatest (where)
   * - supply current
     - 0.486 mA (ss_cold, 1.08 V)
     - 0.904 mA (ff_hot_low, 1.32 V)
   * - IN
     - 0.219 V (ss_cold, 1.08 V)
     - 0.311 V (ff_hot_low, 1.32 V)
   * - M1 drain over IN
     - 0.150 V (ff_hot_low, 1.32 V)
     - 0.201 V (ss_slow, 1.08 V)
   * - stage-1 output
     - 0.533 V (ff_hot_low, 1.08 V)
     - 0.664 V (ss_cold, 1.32 V)
   * - R3 drop
     - 0.451 V (ss_cold, 1.08 V)
     - 0.756 V (ff_hot_low, 1.32 V)
   * - R4 drop
     - 0.314 V (ss_cold, 1.08 V)
     - 0.602 V (ff_hot_low, 1.32 V)
   * - R5 drop
     - 89 mV (ss_cold, 1.08 V)
     - 128 mV (ff_hot_low, 1.32 V)
   * - OUT
     - 0.983 V (ff_hot_low, 1.08 V)
     - 1.202 V (ss_cold, 1.32 V)
   * - VB1
     - 0.626 V (ff_hot_low, 1.08 V)
     - 0.859 V (ss_cold, 1.32 V)
   * - V(F) - V(IN)
     - -0.060 mV (ff_fast, 1.32 V)
     - 0.064 mV (ss_slow, 1.08 V)

The first hand sizing (M1 of 40 um, signoff run at commit 7f46122) measured a retention of 0.737 at ss_slow, 12.09 pA/rtHz at ss_slow and 12.55 at ff_hot_low with 1.0 pF, and 0.09 V of M1 headroom at ss_cold and 1.32 V with VB2 fixed.

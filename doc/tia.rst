Design notes: tia_core
======================

``tia_core`` is the single-ended core of the zero-pole cancellation TIA, the cascode, common-source and shunt-series stage of the paper's Fig. 2 ("1-Gb/s zero-pole cancellation CMOS transimpedance amplifier for Gigabit Ethernet applications", section 3) redrawn for SG13G2 at 1.2 V. The full block ``tia`` will hold two of them (main and dummy), a differential stage, an offset loop and a bias reference. Until then VB1 and VB2 are ports of the core.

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
     - sg13_lv_nmos 40 / 0.13 um, 20 fingers
     - common-gate input
   * - M2
     - S1, VB2, D1, VSS
     - sg13_lv_nmos 20 / 0.13 um, 10 fingers
     - cascode
   * - Rbleed
     - VDD, D1
     - rppd 1 x 18 um
     - bleed into the M1/M2 node
   * - R3
     - VDD, S1
     - rppd 1 x 15.5 um
     - stage-1 load
   * - Rin
     - IN, VSS
     - rppd 2 x 6.5 um
     - input bias sink
   * - M3, R4
     - G4, S1, VSS and VDD, G4
     - sg13_lv_nmos 4 / 0.13 um, 2 fingers, and rppd 1 x 8.8 um
     - common-source stage
   * - M4, R5
     - OUT, G4, F, VSS and VDD, OUT
     - sg13_lv_nmos 30 / 0.13 um, 15 fingers, and rppd 4 x 9 um
     - follower into F, output load
   * - R1 parallel C1
     - IN, F
     - rppd 1 x 11 um, cap_cmim 4 x 4 um
     - feedback
   * - R2 parallel C2
     - F, VSS
     - rppd 2 x 7.5 um, cap_cmim 5.5 x 12 um
     - feedback, zero-pole cancellation

Every MOS finger is 2 um wide. The sizing is a first hand sizing near the plan's budget. It was reached by sweeps of C2, C1, R1, the widths of M1 and M4 and R2 on the schematic with the core benches, and it is not the result of the retention and noise study, which is not built yet.

Benches and the servo stand-in
------------------------------

The benches under benches/ instantiate the core, a photodiode capacitance Cpd from IN to VSS and 50 fF on OUT. VB2 is a fixed 1.05 V source. VB1 comes from a behavioural integrator (benches/servo_standin.inc, read in by every deck) that senses V(IN) - V(F) and stands in for the servo cell of the full block. Its output is clamped softly between VSS and VDD, and a start-up term lifts it while OUT sits within a few tens of mV of VDD (M4 off). Without that term the operating point and a power-up ramp both settled in the dead state with M1 and M4 off and IN = F = 0, as the second review predicted.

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

Extracted figures
-----------------

All figures below come from one ``signoff run signoff/tia.toml`` at commit 7f46122 on the extracted layout with "rc" parasitics (86.79 fF of wiring), on this machine on 2026-12-21.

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
     - 63.21
     - 2055
     - 1547
     - 0.753
     - 1.23 / 0.74
     - 8.13 / 10.26
   * - ss_slow
     - 63.15
     - 1653
     - 1218
     - 0.737
     - 0.87 / 0.34
     - 9.17 / 12.09
   * - ss_cold
     - 63.48
     - 1825
     - 1376
     - 0.754
     - 1.29 / 0.71
     - 7.74 / 10.05
   * - ff_fast
     - 62.85
     - 2383
     - 1803
     - 0.757
     - 1.29 / 0.88
     - 7.82 / 9.56

The transimpedance is the same at both Cpd within 0.01 dB. The PRBS7 run at tt gave 37.6 mV peak to peak on OUT.

The operating point at zero photocurrent in the same run, with VB1 from the servo stand-in, is given below. V(F) - V(IN) stayed between -0.071 and -0.065 mV at every point.

.. list-table::
   :header-rows: 1

   * - corner, VDD
     - IDD (mA)
     - IN (V)
     - D1 - IN (V)
     - S1 (V)
     - R3 drop (V)
     - R4 drop (V)
     - R5 drop (mV)
     - OUT (V)
     - VB1 (V)
   * - tt, 1.08
     - 0.570
     - 0.210
     - 0.260
     - 0.662
     - 0.418
     - 0.355
     - 128
     - 0.952
     - 0.758
   * - tt, 1.2
     - 0.691
     - 0.258
     - 0.198
     - 0.678
     - 0.522
     - 0.409
     - 158
     - 1.04
     - 0.834
   * - tt, 1.32
     - 0.812
     - 0.307
     - 0.138
     - 0.693
     - 0.627
     - 0.465
     - 188
     - 1.13
     - 0.910
   * - ss_slow, 1.08
     - 0.508
     - 0.207
     - 0.252
     - 0.677
     - 0.403
     - 0.342
     - 126
     - 0.954
     - 0.772
   * - ss_slow, 1.32
     - 0.726
     - 0.303
     - 0.131
     - 0.710
     - 0.610
     - 0.453
     - 185
     - 1.13
     - 0.925
   * - ss_cold, 1.08
     - 0.500
     - 0.212
     - 0.212
     - 0.690
     - 0.390
     - 0.283
     - 129
     - 0.951
     - 0.829
   * - ss_cold, 1.32
     - 0.721
     - 0.307
     - 0.093
     - 0.725
     - 0.595
     - 0.397
     - 188
     - 1.13
     - 0.981
   * - ff_fast, 1.08
     - 0.647
     - 0.211
     - 0.282
     - 0.641
     - 0.439
     - 0.386
     - 129
     - 0.951
     - 0.723
   * - ff_fast, 1.32
     - 0.915
     - 0.309
     - 0.159
     - 0.670
     - 0.650
     - 0.494
     - 189
     - 1.13
     - 0.874

Misses
------

Four of the core's own rows are missed in that run. Each stands in signoff/pending.

- Retention is 0.737 at ss_slow against 0.75, and 0.753 to 0.757 at the other corners. In our schematic sweeps at tt a larger C2 (6.5 x 12 um) lifted it to 0.741 and the peaking at 0.5 pF to 1.9 dB, the trade that DR2 describes.
- Noise is 12.09 pA/rtHz at ss_slow with 1.0 pF against 12. On the schematic at that point (11.36 pA/rtHz) the noise power divides into M1 43 %, Rin 16 %, R3 14 %, Rbleed 8 %, R5 5 % and the rest below 5 % each, from ngspice's per-device noise summary. M1's channel noise reaches IN through the input capacitance, so it grows with Cpd.
- The supply current is 0.915 mA at ff_fast and 1.32 V against the core's 0.9 mA, because the bleed, R3 and R2 currents grow with VDD.
- M1's drain sits 0.092 V above IN at ss_cold and 1.32 V against 0.15 V. VB2 is a fixed 1.05 V while IN follows VDD through the bleed and R3, so the headroom shrinks at the high supply. A VB2 that tracks VDD is left to the bias cell.

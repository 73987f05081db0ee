Macromodel check
================

The macromodel is the paper's Fig. 3 in ideal elements: an inverting amplifier A with one pole, M4 as a transconductor gm4 from its gate to node F whose drain current flows through R5, R1 parallel C1 from IN to F, R2 parallel C2 from F to ground, and the photodiode capacitance Cpd at IN. ``scout-zero verify`` (``make check-macromodel``) sizes it for Cpd of 0.5, 0.75 and 1.0 pF, predicts its figures from the paper's equations and runs the same circuit in ngspice. Every prediction must agree within 15 %.

Sizing
------

The choices are in design/macromodel.toml. The amplifier roughly follows the first tia_core, A0 = 20 with its pole at 2 GHz.

.. list-table::
   :header-rows: 1

   * - element
     - rule
     - value at Cpd = 0.5 pF
   * - R1, R2
     - R1 = 3 kOhm, R1/R2 = 3
     - 3 kOhm, 1 kOhm
   * - R5
     - flat gain of equation (10) equal to 1400 Ohm
     - 367.5 Ohm
   * - C1
     - 15 fF, lowered where needed so that C2 >= 2 C1; with R1/R2 >= 2 the rule always holds
     - 15 fF
   * - C2
     - equation (9)
     - 140.2 fF
   * - gm4
     - 1/gm4 = 1 % of Reff2, under the 2 % rule
     - 133 mS

Predictions and ngspice figures
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - prediction
     - ngspice figure
   * - C2
     - equation (9)
     - the C2 at which the gain ten times above the input pole 1 / (2 pi Reff1 (Ceff1 + Cpd)) equals the gain ten times below it, with A given no pole, by 40 steps of bisection
   * - flat gain
     - equation (10)
     - abs(H) at 1 MHz
   * - bandwidth
     - equation (8) with the one-pole A and the middle form with gm4, solved numerically
     - the first downward crossing above 10 MHz of the 10 MHz gain less 3 dB
   * - retention, peaking at 0.5 pF
     - the same, with the C2 of this Cpd at 0.5 and 1.0 pF
     - the same crossing, and the largest gain above the 10 MHz value; printed, not held to the limit

The ac runs take 200 points a decade from 100 kHz to 100 GHz. Each run has its own folder under build/macromodel and one thread.

The table below is the output of ``scout-zero verify`` at commit ffeba20.

.. list-table::
   :header-rows: 1

   * - Cpd
     - figure
     - prediction
     - ngspice
     - error
   * - 0.5 pF
     - C2
     - 140.2 fF
     - 141.8 fF
     - -1.1 %
   * - 0.5 pF
     - flat gain
     - 1400 Ohm
     - 1417 Ohm
     - -1.2 %
   * - 0.5 pF
     - bandwidth
     - 4356 MHz
     - 4349 MHz
     - +0.1 %
   * - 0.5 pF
     - retention
     - 0.4488
     - 0.4466
     - +0.5 %
   * - 0.5 pF
     - peaking at 0.5 pF
     - 1.635 dB
     - 1.649 dB
     -
   * - 0.75 pF
     - C2
     - 187.9 fF
     - 190.2 fF
     - -1.2 %
   * - 0.75 pF
     - flat gain
     - 1400 Ohm
     - 1417 Ohm
     - -1.2 %
   * - 0.75 pF
     - bandwidth
     - 3712 MHz
     - 3695 MHz
     - +0.5 %
   * - 0.75 pF
     - retention
     - 0.4598
     - 0.4570
     - +0.6 %
   * - 0.75 pF
     - peaking at 0.5 pF
     - 3.164 dB
     - 3.187 dB
     -
   * - 1.0 pF
     - C2
     - 235.5 fF
     - 238.6 fF
     - -1.3 %
   * - 1.0 pF
     - flat gain
     - 1400 Ohm
     - 1417 Ohm
     - -1.2 %
   * - 1.0 pF
     - bandwidth
     - 3352 MHz
     - 3328 MHz
     - +0.7 %
   * - 1.0 pF
     - retention
     - 0.4734
     - 0.4700
     - +0.7 %
   * - 1.0 pF
     - peaking at 0.5 pF
     - 4.606 dB
     - 4.641 dB
     -

The flat gain reads 1.2 % low in every row, because equation (10) drops 1/gm4 and the small voltage left at IN. The macromodel's retention of 0.45 to 0.47 repeats finding DR2. C2 set by equation (9) at one Cpd over-compensates the 0.5 pF case, which peaks by 1.6 to 4.6 dB and keeps a bandwidth about twice that at 1.0 pF. Equation (9) therefore stays the macromodel's prediction and does not choose C2 for the core.

``make run`` prints this table with Q at a BER of 1e-9 from both forms of equation (20) and the sensitivity of equation (21) for the specification's noise limit of 12 pA/rtHz over 1 MHz to 1 GHz (379.3 nA rms) and 0.04 A/W: 59.64 uW (-12.24 dBm) with the printed form's Q = 6.2895, and 56.91 uW (-12.45 dBm) with Q = 6.0020.

Faults
------

Two faults in signoff/tia.toml are patches under tests/faults that signoff plants in a copy of the project before it runs ``make check-macromodel``. Each must make the check fail and print which prediction missed.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - the check prints
   * - gain_factor_dropped
     - equation (10) loses its (1 + R1/R2) factor
     - MISS flat gain at each Cpd: predicted 1400 Ohm, ngspice 5668 Ohm, -75.3 %
   * - c1_for_c2
     - equation (9) returns C1 where C2 belongs
     - MISS C2 at each Cpd: predicted 15 fF, ngspice 141.8 to 238.6 fF, -89.4 to -93.7 %

Both were caught in ``signoff run signoff/tia.toml --only faults`` at commit ffeba20.
